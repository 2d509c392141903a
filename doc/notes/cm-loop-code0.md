# Common-mode loop of node 1 at code 0

## Failure

benches/cm_loop.sp took the loop gain from one voltage source a side,
T = -v(node)/v(sense). That is exact only while the sense side's impedance
is far above the node's. On node 1 the sense gates of four cells and their
wiring are a few percent of the node's capacitance, so the figure read
high. With a current injection run added and the two combined
(Middlebrook's double injection), the bench gives for node 1 at code 0:

| deck (extracted lwt_gm) | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| voltage injection alone (deg) | - | - | - | 46.6 |
| double injection (deg) | 45.6 | 46.4 | 45.4 | 44.8 |

The loop crosses over at 0.45-0.56 MHz, and its phase never reaches
-180 deg. A scratch deck of the whole lwt_lpf3 with the sense inputs of
node 1's four cells broken the same way read 44.7 deg at fast_hot, code 0,
against the bench's 44.8. Nodes 2 and 3, and code 127, kept 47 deg or
more. The cell's schematic (no wiring) reads 33.3 deg there, so every run
in this note is on the extracted cell.

## Cause

Each cell's CMFB has a direct path (the sense fingers on the outputs)
and a slow path (the reference side into D2, mirrored to the driven
source pair). The slow path was 7.1 times the direct one (twice the
mirror ratio of 3.55), and its pole at D2 is the sense tails' current
against the gates of the driven pair (339 um2 each, set by offset). At
code 0 that pole lies close to node 1's crossover, which is the highest
of the three nodes because node 1 carries four CMFBs on one Cu. The
phase at crossover was -135 deg (fast_hot).

## Attempts

Each change was first tried by editing the extracted netlist of the cell
(node 1 alone, double injection, code 0). The common-mode error is the
node's level less vcm at the operating point.

| change | tt | slow_cold | slow_hot | fast_hot | common-mode error |
|---|---|---|---|---|---|
| released | 45.6 | 46.4 | 45.4 | 44.8 | -1 to -7 mV (code 0), -8 to -18 mV (code 127) |
| driven pair and D2 at L = 2.5, same W/L | 47.5 | 48.7 | 47.7 | 46.9 | not read |
| D2 1.2 times wider | 50.4 | 51.6 | 51.2 | 49.4 | 13-17 mV lower at code 0, up to 23 mV lower at code 127 |
| reference side 1.5 times, D2 1.2 times | 49.7 | 50.8 | 50.5 | 49.0 | within 2 mV of released |
| fixed pair 1.38 times, driven pair 0.78 times, D2 0.92 times | 50.0 | 50.8 | 50.1 | 49.5 | within 9 mV of zero |
| fixed pair 1.38 times, driven pair 0.78 times | 52.0 | 52.9 | 52.4 | 51.4 | within 1 mV of released |

1. The shorter driven pair trades the offset at code 0 for about 2 deg,
   and was not drawn.
2. Reference sides of three fingers to the sense sides' two, with D2 1.2
   times wider, were drawn. They met the row (48.1 deg worst, gm_cell
   signoff run), but IM3 at slow_cold fell from -33.5 to -28.0 dBc
   (signoff run of that drawing), so the change was left out.
3. The fixed pair at 0.56 I_t with the sense pairs at balance (mirror
   ratio 3.0) was drawn. It met the row (49.6 deg worst) and IM3 at every
   corner (-41.6, -37.9, -38.5 and -49.6 dBc), but the peaking at code 127
   rose from 4.16 to 4.91 dB at tt, from 1.78 to 2.95 dB at slow_cold and
   from 3.23 to 3.73 dB at fast_hot (signoff run of that drawing, stopped
   after ac, im3, noise, offset, startup and function). The peaking row is
   a listed miss, so the change was left out.
4. The same fixed pair with D2 as released (mirror ratio 2.77), which
   keeps the sense pairs where the released cell has them, was drawn. It
   met the row (51.5 deg worst), IM3 read -38.4, -34.1, -35.7 and -46.8
   dBc, but the peaking at slow_cold rose from 1.78 to 1.99 dB (4.31 dB
   at tt, 3.44 dB at fast_hot; signoff run of that drawing).
5. D2 1.015 times wider (W=32.3, mirror ratio 2.72) draws the outputs a
   little lower. This is the fix. Edited into the drawing of attempt 4,
   it gave peaking of 4.20, 1.81 and 3.38 dB and IM3 of -33.5 dBc at
   slow_cold and -35.2 dBc at slow_hot. D2 1.03 times wider gave 4.09,
   1.63 and 3.33 dB, but IM3 at slow_hot fell to -34.8 dBc, past its
   limit.

Attempts 2 and 3 show what IM3 at slow_cold depends on. A sense pair off
its balance point turns the outputs' swing into a common-mode current at
the tones' sums and difference, which a balanced pair cancels between the
two pairs. The path by which that returns into the differential signal
was not traced, but IM3 follows the pairs' balance. With the released
cell, a narrower D2 draws the pairs toward balance (IM3 bench, slow_cold,
extracted cell edited):

| D2 width against released | 1.05 | 1 | 1/1.05 | 1/1.1 |
|---|---|---|---|---|
| IM3, dBc | -31.5 | -33.5 | -35.8 | -38.1 |

The ladder nodes' common mode is also the next cells' input common mode,
and the peaking at full code follows it: with the released cell, the
fixed pair 1.38 times wider alone (node 1 at 11 mV above vcm) gave
6.1 dB at tt, and the driven pair and D2 narrower alone (29 mV below
vcm) 2.8 dB, against 4.2 dB released (11 mV below; ac and cm_loop
benches, tt, code 127, extracted cell edited). So a balanced pair
trades the IM3 row against the peaking row. That trade is outside this
fix and stays with those rows in signoff/pending.

## Fix

The fixed source pair carries 0.56 I_t (W=72 L=2, 5.3 times the pfet
line), so the driven pair needs less current. It is W=88 L=3 (264 um2;
by the kit's matching slope its offset share is about as before, at the
lower current), and D2 is W=32.3, so the driven pair runs at 2.72 times
D2 with the sense pairs close to where the released cell had them. The
lower mirror ratio and the smaller gates at D2 put its pole higher.

The plan's budget holds the fixed share at 0.4 I_t, from the second
review's case 1, where fixed sinks at 0.75 I_t would hold a ladder node at
0 V. In the complementary cell the fixed devices are sources, which pull
a node at 0 V up, and the start-up bench starts every node from 0 V.

At power-up the driven pair alone sources 0.95 of the quad's current
(both tails through D2, operating-point currents at tt), so at code 0 the
outputs wait for the fixed pair's pfet line. The ladder's node 1 MIM went
from 14.7 to 14.8 um with the cell's new pins (`make pin-caps`, Q within
0.95-1.05).

## Result

`signoff run signoff/gm_cell.toml` on the drawn cell, node 1 / 2 / 3 in
degrees:

| corner | code 0 | code 127 |
|---|---|---|
| tt | 52.5 / 65.2 / 56.7 | 58.2 / 58.0 / 56.0 |
| slow_cold | 53.4 / 67.1 / 58.0 | 56.5 / 56.0 / 52.5 |
| slow_hot | 53.0 / 68.2 / 58.5 | 56.9 / 61.9 / 58.4 |
| fast_hot | 51.9 / 64.9 / 56.8 | 63.6 / 64.7 / 62.0 |

The other rows of the filter are in the README's results table from the
clean-clone CI run of commit 6bb76b6's tree. Against the release before
the fix, the listed misses moved as follows in that run: peaking at code
127 4.16 to 4.19 dB (tt), 1.78 to 1.80 (slow_cold) and 3.23 to 3.38
(fast_hot); IM3 at slow_cold -33.5 dBc both; noise 0.1-0.4 nV/rtHz lower
at every corner; the overload residue at tt 790 to 807 mV, and 7 of 10
mismatch samples over 1 mV (worst 830 mV) against 6 of 10 (808 mV). None
is worse by a tenth. IM3 at slow_hot went from -35.7 to -35.2 dBc, and fc
at code 127 at slow_hot from 26.7 to 25.9 MHz; both still meet their
rows.
