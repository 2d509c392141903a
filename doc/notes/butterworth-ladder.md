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
tt, so it has no MIM at all; node 1 is made up to Cu with 0.50 pF (15.6 um)
and node 2 to 2 Cu with 4.86 pF (49.2 um), from the pins of the cell with
the reworked amplifiers and the 44 um gate MIM. The script measures the
extracted cell's pins at each locked corner (differential drive, the other
port held, 20 MHz at code 127 and 300 kHz at code 0) and prints the pair's
Q from the chosen capacitors and ideal cells: 0.988-1.027 at every corner
and both end codes (`python3 sizing/ladder_prototype.py` after `signoff run
signoff/gm_cell.toml --only pex`).

At code 0 the filter now reads 17.6-18.4 dB at twice the cutoff and at
most 0.07 dB of peaking at every locked corner (extracted, `signoff sim
signoff/filter.toml ac --corner C`), against 18.1 dB for the ideal
third-order Butterworth.

## What the ladder shows of the cell

With the released cell (40 um gate MIM, the amplifiers before
doc/notes/core-amp-fold.md), at code 127 the same runs read:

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

## Attempts on the cell's phase (extracted cell, ac at the four corners)

Each attempt re-sized the node MIMs for its own pins, so the ladder stayed
at 1 : 2 : 1; the figures are from plain ngspice runs of the ac bench's
decks with the extraction edited (MIM sizes) or with the drawn cell.

1. Gate MIM and feed-forward MIM together, on the released amplifiers:
   46/27 um removed the slow_cold lobe (40.5 MHz, 45 dB at 2 fc) but left
   slow_hot at 16.4 MHz; 52/27 um gave 21.2 MHz and 20 dB at slow_hot with
   4.1 dB of peaking at tt; 52/29 um lost slow_hot again (17.1 MHz).
2. Quad widened (schematic cell, W 400 to 800 and 1600 um a device): the
   phase at 20 MHz spread over 6 deg instead of 7 deg but lagged 5-20 deg
   more, and the input and output pins grew; not taken.
3. I1 from an ideal current instead of the replica (schematic cell): the
   phase at 20 MHz spread from +10 deg (slow_cold) to -13 deg (fast_hot),
   so the replica, which holds V_DS, is what keeps the spread small; the
   review's lever of an overdrive that does not follow vdd was not built.
4. Gate MIM alone, on the reworked amplifiers (doc/notes/core-amp-fold.md),
   feed-forward MIM 25.5 um, fc / 2 fc attenuation / peaking at tt,
   slow_hot:

   | gate MIM | tt | slow_cold | slow_hot | fast_hot |
   |---|---|---|---|---|
   | 40 um | 38.8 MHz, 1.26 dB | 40.1 MHz, 0 dB | 16.7 MHz, 4.3 dB at 2 fc | 38.1 MHz, 1.09 dB |
   | 42 um | 37.9, 2.57 | 38.1, 0.36 | 19.1 MHz, 11.1 dB at 2 fc | 37.9, 2.01 |
   | 43 um | 37.4, 3.28 | 37.1, 0.76 | 21.5 MHz, 19.1 dB | 37.6, 2.56 |
   | 44 um | 36.9, 4.02 | 36.3, 1.25 | 26.7 MHz, 31.6 dB | 37.4, 3.14 |
   | 46 um | 35.9, 5.51 | 34.7, 2.37 | 27.3 MHz, 34.9 dB | 36.7, 4.36 |

   44 um was taken: at 42-43 um slow_hot sits on the steep side of the
   change from shelf to response. It meets fc_full and atten_2fc at every
   corner and misses the peaking row at tt and fast_hot.

The released cell's lag at each corner's own cutoff (make cell-budget,
schematic, ideal bias) is 16.4 / 10.9 / 6.2 / 17.0 deg at tt / slow_cold /
slow_hot / fast_hot, an 11 deg spread against the +-3 deg the plan asks.
The spread is still open.

## IM3 at slow_cold

With the ladder at 1 : 2 : 1 the IM3 row read -32.96 dBc at slow_cold
(signoff run of this release), where the old ladder read -35.6 dBc. A run
that wrote every node shows where it grows: the input -64 dBc, node 1
-45 dBc, node 2 -35.6 dBc, the output -33.0 dBc. Attempts, all on the im3
deck at slow_cold with the extraction or the bias edited:

1. Gate MIM 40 / 48 um: -32.4 / -33.0 dBc.
2. M17 (the quad's source device) W 1.0-4.0 um against 1.8: -27.4 to
   -33.8 dBc.
3. Triode V_DS 10 % and 20 % higher (the replica's follower density):
   -34.0 and -34.2 dBc, with 0.7 dB less output.
4. Cu 15 % and 30 % larger (a MIM on node 3, the others scaled):
   -31.3 and -29.1 dBc.
5. Node 2 at 1.8 and 2.2 Cu: -33.7 and -32.3 dBc.

6. Triode pair W 14 to 11 um a side (its V_DS 27 % higher at the same
   I1, so the cell's Gm 21 % lower): -34.2 dBc. The same change in one
   cell alone (the gm_ac fixture driven by the two tones, outputs held,
   schematic copy) took the cell's output current from -37.6 to -42.1 dBc,
   so the filter gained far less than its cells.
7. Where the rest comes from. One cell alone reads -36.4 dBc (extracted)
   and swinging its outputs with the tones moves that by 0.1 dB, while the
   filter reads -33.0. With each feed-forward capacitor driven from an
   ideal copy of its input (a test, not a circuit), the filter reads
   -36.6 dBc with the same output. The quad gates swing as the logarithm
   of the side currents, 2 n U_T artanh of the triode's modulation (about 0.7
   at the peak here), and the feed-forward capacitors return that distorted
   swing as a current into the ladder nodes, the cells' inputs. Node 2 is
   where it shows, because its net drive is the small difference of the
   currents of Xg12 and Xg32. A 18 um feed-forward capacitor (0.65 pF)
   oscillates at slow_cold, and one taken from the X nodes instead of the
   inputs oscillates too.
8. The feed-forward charge sent through each core amplifier's output
   cascode instead (the capacitor from the input to the fold node f2,
   whose voltage the cascode holds, so the gate swing cannot reach the
   ladder): in one cell (gm_ac deck, slow_cold, extracted with the
   capacitor moved) |Gm| reads 1.72 times its dc value at 40 MHz with
   -95 deg (1.04 and -26 deg as drawn), and with the gate MIM at 51 um to
   keep the gate's capacitance its peak is still 5.2 dB, because the fold
   node's own pole enters the feed-forward path.
   Not carried to the filter.
9. Feed-forward and gate MIMs scaled together, so that the feed-forward
   ratio stays and the capacitor that returns the gate swing shrinks:
   their areas times 0.5 / 0.75 / 1.25 / 1.5 read -30.6 / -32.6 / -32.0 /
   -30.5 dBc, so the released pair sits near the best of this family.

None reaches -35 dBc; the row stays on the pending list as a regression,
with -34.2 dBc as the best figure. The next step is a feed-forward that
does not load the ladder node with the gate swing, or a triode modulation
well under 0.7 at cold (the linear range that V_DS gives against the
200 mV peak of the two tones).

## Overload at tt against the gate MIM

The overload bench at tt, nominal, on the extracted filter (plain ngspice
runs of this release's overload deck with the gate MIM edited in the
extraction), residue 2-3 us after each of the three bursts:

| gate MIM | after 0.25 V, 5 MHz | after 0.45 V, 5 MHz | after 0.45 V, 60 MHz |
|---|---|---|---|
| 40 um | 0.01 uV | 0.09 uV | 0.08 uV |
| 42 um | 0.09 uV | 0.12 uV | 0.09 uV |
| 43 um | 743 mV | 0.04 uV | 0.04 uV |
| 44 um (released) | 753 mV | 0.15 uV | 0.09 uV (signoff run) |

From 43 um the filter has a second, latched state (the outputs 0.36 V
either side of vcm) that a burst can set and the next burst can clear.
At 42 um and below slow_hot misses fc_full (19.1 MHz), so the gate MIM
cannot close both; the second state is what is left to find.

The second state turned out to be a 13 MHz limit cycle of the core loops,
not an equilibrium. A 26 um feed-forward MIM removed it from the nominal
filter but left slow_hot at 20.2 MHz once merged with this release's other
changes, and was not released (doc/notes/overload-latch.md).
