# The ladder at the prototype's ratios, and the cell's Gm(jw) about the cutoff

## Failure

The released ladder was not Butterworth. Its node totals a side (MIM, the
pins of the cells on the node, the PGA) were about 7.7, 3.4 and 7.6 pF,
where the prototype C1 = 1, L2 = 2, C3 = 1 needs 1 : 2 : 1. With ideal
cells those totals give a pole pair of Q 2.1 and a real pole at 0.43 of
the pair's frequency (`python3 -m pytest tests/test_ladder_prototype.py`
holds this case), which is what the filter read at code 0: 25.5 dB at
twice the cutoff and a 1.2 dB dip at half of it. A Q 2 pair turns the
cell's phase spread over the corners into a shelf at slow_hot and 4 dB of
peaking at tt.

## Cause

The node capacitors had been chosen by a search over the filter's
response at the four corners (sizing/ladder_corners.py), which absorbed
the cell's lag at the cutoff into the node ratios instead of holding the
prototype. The cells' input pins (about 1.1-1.3 pF a side, most of it the
feed-forward MIM in series with the gate MIM) made node 1 and node 3 large
before any MIM was added, and the search then shrank node 2.

## Fix

The node totals now stand at Cu, 2 Cu and Cu with every pin counted
(sizing/ladder_prototype.py). Node 3 cannot be smaller than the PGA's
1 pF, two cell inputs, two cell outputs and its wire, 3.81 pF a side at
tt, so it has no MIM at all; node 1 is made up to Cu with 0.49 pF (15.4 um)
and node 2 to 2 Cu with 4.81 pF (48.9 um). The script measures the
extracted cell's pins at each locked corner (differential drive, the other
port held, 20 MHz at code 127 and 300 kHz at code 0) and prints the pair's
Q from the chosen capacitors and ideal cells: 0.991-1.020 at every corner
and both end codes.

At code 0 the filter now reads 17.6-18.4 dB at twice the cutoff and at
most 0.07 dB of peaking at every locked corner (extracted, `signoff sim
signoff/filter.toml ac --corner C`), against 18.1 dB for the ideal
third-order Butterworth.

## What the ladder shows of the cell

At code 127 the same runs read:

| corner | fc, MHz | gain at 2 fc below dc, dB | peaking, dB |
|---|---|---|---|
| tt | 38.4 | 33.2 | 0.31 |
| slow_cold | 23.9 | 1.5 | 2.21 |
| slow_hot | 15.9 | 7.7 | 0 |
| fast_hot | 34.5 | 23.5 | 0.55 |

With the ladder at the prototype's ratios, what is left comes from the
cell. Its Gm(jw) (one extracted cell, outputs held, fed by lwt_bias and
lwt_dac7) rises by 2.9-3.2 dB at 40-42 MHz at both slow corners and its
phase falls from +2 to -30 deg between 20 and 50 MHz: the core loop's
closed-loop pair (core_loop at slow_cold, code 127: 50 MHz crossover,
46.8 deg) shows through the feed-forward doublet. At the slow corners the
cell leads by 1-2.6 deg below 25 MHz, so the pole pair's Q falls (droop
to -5 dB at 20 MHz at slow_hot), and the resonance makes a second lobe at
40 MHz (+0.2 dB at slow_cold), which the cutoff and twice-cutoff figures
read as a shelf.
