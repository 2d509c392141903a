# Attempts on the rows still missed

This note records, row by row, what was tried to close the rows that the
filter missed at the four locked corners, with the figure each attempt
reached. Attempt 4 of each row is the complementary cell built into the
filter, which is this release (doc/notes/c-in-filter.md); its figures are
from this release's `signoff run signoff/filter.toml` (schematic). The filter figures are from this release's `signoff run
signoff/filter.toml` on the schematic (the first-cut cell). The cell
figures are from `make cell-budget` (one cell, schematic, ideal bias
currents; doc/notes/cell-candidates.md). The ladder figures are from
sizing/ladder_corners.py, a linear model of the ladder built on each
cell's measured two-port, and not from a filter run. An attempt that stops
at the cell or at the ladder model is marked so. Such an attempt shows
whether the approach can work, but it does not measure the row.

## Noise at 2 MHz (at most 60 nV/rtHz)

1. First-cut filter: 87.5 / 87.4 / 114.3 / 90.8 nV/rtHz at tt, slow_cold,
   slow_hot and fast_hot. Its output sinks work at a 0.25 V output and carry
   44 % of the power.
2. Candidate B, one cell: 50 / 52 / 66 / 51 nV/rtHz, or about 80-105 for the
   filter at the measured ratio of 1.6. The sinks now run in strong
   inversion, but its common-mode core loop is unstable, so no filter was
   built from it.
3. Candidate C, one cell: 35 / 39 / 46 / 38 nV/rtHz, or about 56 / 61 / 73 /
   60 for the filter (estimate). The quad's shot and flicker noise (about
   half the power) and the core amplifiers' input pairs dominate. The
   slow_hot figure follows C's low Gm there (551 uS against 748 at tt), the
   same tracking fault that keeps C out of the filter.

4. Candidate C in the filter (this release): 59.8 / 59.6 / 77.8 / 67.1
   nV/rtHz. One released cell reads 41.2 / 41.3 / 53.7 / 44.8 (`python3
   sizing/cell_budget.py sizing/candidates/released/candidate.toml`), so the
   filter's ratio is about 1.45. The quad's four devices carry 58-72 % of
   the cell's noise power. The triode pair's V_DS, widened from 0.11 to
   0.16 V at tt so that IM3 holds (c-in-filter.md), costs Gm per unit of
   I_t (Gm is about I_t/V_DS), and the supply current at tt has 0.16 mA
   left for more I_t.

Met at tt and slow_cold, still missed at slow_hot and fast_hot. At
slow_hot the replica makes V_DS 0.19 V against 0.16 at tt (proportional to
temperature) and Gm falls to 509 uS against 649. Closing the row needs
either less V_DS at the hot corners, which costs IM3, or about 30 % more
quad current, which the supply current row does not allow.

## Offset (sigma at most 5 mV, 30 samples, tt)

1. First-cut filter: 5.87 mV at code 0 and 5.94 at code 127. One cell reads
   4.7 and 4.8 mV over 20 seeds.
2. Candidate B, one cell: 4.0 and 3.3 mV.
3. Candidate C, one cell: 3.0 and 2.2 mV, or about 4.3 and 3.1 for the filter
   at the factor of 1.4 of eight cells. The output sources, at L = 2 for
   their code-0 share, and the quad, at 200 um2 nfet devices, are the
   largest parts.

4. Candidate C in the filter (this release): 4.05 mV at code 0 and 2.91 at
   code 127 (30 samples, tt). Met.

## IM3 (at most -35 dBc) and function (mask margin at least 0 dB)

1. First-cut filter: IM3 -39.0 / -32.5 / -44.7 / -29.5 dBc and mask 0.98 /
   0.75 / -1.08 / -0.40 dB. Both follow the peaking and the shelf that the
   lead resistors' RC produces away from tt.
2. Lead-free ladder on the first-cut cell (ladder model, `python3
   sizing/ladder_corners.py --fc-min 22e6 --fc-max 32e6 --peak-max 3
   --shape-max 3`): the best capacitors (2.79, 7.38 and 1.48 pF a side) left
   the full-code cutoff at 19.3 / 16.1 / 13.0 / 24.4 MHz with 7.1 dB of
   peaking at fast_hot. The cell's lag of 29-64 deg at its own cutoff, and
   its spread over the corners, cannot be absorbed by capacitors alone.
3. Candidate C (cell IM3 -54 to -72 dBc) in the ladder model: slow_cold
   over-damped (15 MHz, 14.6 dB) and fast_hot with 6 dB of peaking.

4. Candidate C in the filter (this release): IM3 -47.0 / -39.6 / -41.5 /
   -50.3 dBc, met at every corner. The first integrated cell read -6 to -11
   dBc at tt, because the core lost its loop bandwidth on one side at a
   0.2 V input. The triode pair's wider V_DS fixed it (c-in-filter.md).
   Mask margin 0.39 / 0.15 / -0.27 / 0.56 dB: met at three corners. At
   slow_hot the 10 MHz tone is 1.27 dB below the 1 MHz tone. The cell
   leads there (its Gm phase is +0.6 deg at the cutoff, against an 8 deg lag
   at tt, cell budget), so the ladder is over-damped and droops early. More
   lag at slow_hot alone would need the cell's phase to track the
   temperature the other way, and the feed-forward capacitors that set it
   are fixed.

IM3 is met. The function row is still missed at slow_hot only.

## fc_full, atten_2fc and core_loop_pm at slow_hot (the corner added to the lock)

The first cut meets these rows at tt, slow_cold and fast_hot. At slow_hot
it reads 11.8 MHz, 7.6 dB at code 127, and a core-loop margin of 38.8 deg at
code 0 (first-cut filter, signoff run). The first two come from the lead
resistors (review M1). Candidate A's amplifier raises the code-0 margin at
slow_hot to 52.9 deg (cell), and C's margins are 50 deg or more at every
corner (cell).

Attempt 4, candidate C in the filter with a lead-free ladder (this
release): the slow_hot cutoff is 20.9 MHz and the gain at twice the cutoff
17.2 dB. The core-loop margin is 53.4 deg at code 0 and 48.5 at code 127.
All three rows are met at every corner. The cutoff at slow_hot keeps
0.9 MHz of margin.
