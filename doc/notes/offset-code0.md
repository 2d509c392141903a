# The filter's offset at code 0

## Failure

The offset row wants a sigma of at most 5 mV over 30 mismatch samples at tt,
at both end codes. The extracted filter of the last release read 5.51 mV at
code 0 and 3.88 mV at code 127 (signoff run of that release).

## Cause

An offset is a current error at an output node divided by the Gm that
closes the loop there. Every current in lwt_gm scales with the code, and so
does Gm, so a current source's share of the offset is set by its gm/I. At
code 0 the output sources and the core amplifiers' fold sources are in weak
inversion, where gm/I is highest, and their shares grow against code 127.
The quad's share does not move with the code, since it is fixed by the
triode pair's V_DS against n U_T.

The cell budget (`make cell-budget`, one schematic cell, tt, kit matching
constants) split the cell's 3.71 mV at code 0 as follows:

| devices | each at code 0 (mV) | each at code 127 (mV) |
|---|---|---|
| CMFB-driven sources XSC1/XSC2 (lvt, 150 um2, 0.64 I_t) | 1.56 | 0.68 |
| quad M1-M4 | 1.00 | 1.00 |
| fold sources XS1/XS2 of both amplifiers (48 um2) | 0.79 | 0.51 |
| fixed sources XSF1/XSF2 (104 um2, 0.42 I_t) | 0.60 | 0.34 |
| triode pair M13/M14 | 0.49 | 0.49 |
| amplifier input pairs | 0.40 | 0.40 |

The lvt pfet's threshold matches half as well as the regular pfet's (10.9
against 5.9 mV um in the kit), and the lvt pair carried the larger share of
the output current. The filter's sigma was about 1.5 times the cell's at
both codes. The lvt pair cannot be replaced by regular pfets: at slow_cold
their V_SG left the sense pair's D2 side in triode
(doc/notes/c-in-filter.md).

## First attempt: the fixed pair takes the larger share

The fixed pair carried 0.7 I_t (6.3 times the pfet line) at 387 um2 each
(W=129 L=3), and the CMFB-driven lvt pair the rest, 0.38 I_t (2.17 times
D2), at 368 um2 each (W=92 L=4). Each source kept its current density, so
V_DS(sat) at full code did not move. The cell read 3.08 mV at code 0 and,
with the fold sources at 3/3 um (below), 2.84 mV. The extracted filter's
common-mode loops read 49.0 deg or more at the four corners (57.3 deg at
code 0 against the release's 50.9).

It failed the start-up bench at code 0. At slow_cold the outputs were
still at 0.54 V after 25 us, and at tt they settled in 22.6 us against
20 (`signoff sim signoff/filter.toml startup --at code=0`, extracted).

The cause is the pfet line vbp. At power-up the fixed sources' gates
follow vdd, and at code 0 only the line's 0.1 uA pulls them down; 387 um2
each made that 3.6 times slower. Until the line settles, the CMFB-driven
pair alone must carry the output current. Its largest current is its ratio
times the whole sense tails, 2.17 x 0.31 uA, less than the quad's
0.97 uA, so the outputs fell to the rail and waited for vbp. A plain
schematic deck of the bench (slow_cold, code 0) showed the outputs below
0.15 V from 6 to 20 us and up at 30 us, with vbp within 25 mV of its level
only after 20 us. The released cell has vbp settled at 8 us and the
outputs up at 10 us. A pfet from vbp to vss gated by each output sped up
the first volt of the line, but its last 80 mV (a factor of ten in a
weak-inversion source) still took until 15-20 us, and the outputs came up
after 20 us.

So the fixed share stays at 0.4 I_t, the pair stays at 3.55 times D2 (it
can carry the quad's current alone), and the fixed sources keep their
104 um2.

## Fix

- The CMFB-driven lvt pair and D2 went from L = 2 to L = 3 at the same W/L
  (339 um2 each, W=113).
- The fold sources and their unit device (XR, XRT, XB7) went from 2/2 to
  3/3 um fingers, 72 um2 against 48, with the same finger counts.

Cell budget runs of the candidates (schematic, tt):

| candidate | cell at code 0 (mV) | cell at code 127 (mV) |
|---|---|---|
| released | 3.71 | 2.76 |
| fixed 0.7 I_t at 387 um2, driven pair L = 4 (368 um2) | 3.08 | 2.60 |
| the same, folds 3/3 (first attempt) | 2.84 | 2.49 |
| the same, folds 4/4 | 2.76 | 2.44 |
| fixed 0.4 I_t, driven pair L = 3, folds 3/3 (this release) | 3.12 | 2.55 |

The 4/4 folds cost the core loop's differential margin 1.7 deg more than
3/3 (slow_cold, full code, cell budget), against the core_loop row's 45.8
deg at slow_hot, so 3/3 was kept. A driven pair at L = 4 (603 um2) with
3.55 times D2 cost the schematic's common-mode loop 6-7 deg at node 2,
code 127, against L = 3. At code 0 the driven pair (1.03 mV a device) and
the quad (1.00 mV) are now the largest shares.

## Result

The extracted filter (`signoff sim signoff/filter.toml BENCH`, the drawn
lwt_gm in all eight places, lwt_bias and lwt_dac7 schematic) against the
release. The release's offset and start-up figures are from its signoff
run, and its common-mode margins from the same bench run here on its
drawing.

| figure | corner | this release | last release |
|---|---|---|---|
| offset sigma, 30 samples, code 0 / 127 (mV) | tt | 4.71 / 3.71 | 5.51 / 3.88 |
| common-mode loop margin, worst node, code 0 (deg) | tt, slow_cold, slow_hot, fast_hot | 47.6, 48.4, 47.2, 46.6 | 51.4, 53.7, 52.3, 50.9 |
| common-mode loop margin, worst node, code 127 (deg) | tt, slow_cold, slow_hot, fast_hot | 51.9, 48.2, 53.9, 58.3 | 57.0, 55.2, 54.3, 61.7 |
| fc at code 127 (MHz) | tt, slow_hot | 36.4, 26.9 | 36.8, 26.9 |
| peaking at code 127 (dB) | tt | 4.25 | 4.15 |
| start-up settling, code 0 (us) | tt, slow_cold, slow_hot, fast_hot | 7.2, 11.4, 6.2, 4.4 | 5.1, 9.1, 3.7, 2.6 |
| start-up settling, code 127 (us) | tt | 2.1 | 1.8 |
| supply current, code 127 (mA) | tt | 5.91 | 5.91 |
| noise at 2 MHz, code 127 (nV/rtHz) | tt, slow_cold, slow_hot, fast_hot | 59.1, 60.3, 78.4, 65.0 | 59.5, 60.6, 78.9, 65.7 |
| IM3, code 127 (dBc) | tt, slow_cold | -38.3, -33.5 | -38.0, -33.0 |
| peaking at code 127 (dB) | slow_cold, fast_hot | 1.85, 3.31 | 1.35, 3.26 |
| core loop margin, worst code (deg, schematic blocks) | tt, slow_cold, slow_hot, fast_hot | 52.3, 50.2, 45.6, 53.9 | 52.5, 50.6, 45.8, 54.2 |

All 30 samples gave a value at both codes. The offset row is met with
0.29 mV to spare at code 0, which is less than the spread of a 30-sample
sigma (about 13 %). The common-mode loop's worst margin fell from 50.9 to
46.6 deg (node 1, code 0, fast_hot): the driven pair's gates at L = 3 load
D2 2.25 times more, and at code 0 D2's pole sits near the loop's
crossover. The start-up is about 2 us slower at code 0 for the same
reason. The peaking at full code grew by up to 0.5 dB (slow_cold), and
the rows that were missed before (noise, IM3 at slow_cold, peaking) are
still missed. `signoff run signoff/gm_cell.toml` passes (DRC, LVS, pex and
cm_loop, 46.6 deg).

## Drawing

The driven pair is drawn as two diffusions of A B B A. The first attempt's
drawing put each pair's eight fingers in one diffusion, and Magic failed
LU.3 (p-diffusion more than 15 um from an n-tap) at its middle.
