# Attempts on the rows still missed

This note records, row by row, what was tried to close the rows that the
filter still misses at the four locked corners, with the figure each attempt
reached. The filter figures are from this release's `signoff run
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

Still missed. Reaching 60 at slow_hot needs C's Gm held at its tt value at
slow_hot, which the replica bias of cell-candidates.md is meant to do, or
about 25 % more current in the quad.

## Offset (sigma at most 5 mV, 30 samples, tt)

1. First-cut filter: 5.87 mV at code 0 and 5.94 at code 127. One cell reads
   4.7 and 4.8 mV over 20 seeds.
2. Candidate B, one cell: 4.0 and 3.3 mV.
3. Candidate C, one cell: 3.0 and 2.2 mV, or about 4.3 and 3.1 for the filter
   at the factor of 1.4 of eight cells. The output sources, at L = 2 for
   their code-0 share, and the quad, at 200 um2 nfet devices, are the
   largest parts.

Still missed by the filter, which keeps the first cut. C would meet the row
by this estimate, and the 30-sample run must confirm it once C is in the
filter.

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

Still missed. The cell's linearity is no longer the limit. The ladder's
shape over the corners is, and it waits for the lag tracking of
cell-candidates.md.

## fc_full, atten_2fc and core_loop_pm at slow_hot (the corner added to the lock)

The first cut meets these rows at tt, slow_cold and fast_hot. At slow_hot
it reads 11.8 MHz, 7.6 dB at code 127, and a core-loop margin of 38.8 deg at
code 0 (first-cut filter, signoff run). The first two come from the lead
resistors (review M1). Candidate A's amplifier raises the code-0 margin at
slow_hot to 52.9 deg (cell), and C's margins are 50 deg or more at every
corner (cell). Neither cell is in the filter.
