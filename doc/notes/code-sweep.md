# Cutoff against code

With the complementary cell (the release before the 1 : 2 : 1 ladder), the cutoff rises at every code
step, from 352 kHz at code 0 to 36.2 MHz at full code. The gain at twice
the cutoff stays between 25.4 and 28.8 dB at every code, so review finding
M4 no longer applies: the first cut's sag to 16.0 dB at the middle codes
is gone. The peaking now grows with the code, from 0.38 dB at code 0 to
4.0 dB at code 127. The feed-forward capacitors are fixed, while the core
loop's bandwidth follows I_t, so the cell's phase at its own cutoff moves a
little with the code. The step from code 63 to 64 is 1.5 % of the cutoff
(one code in 64).

Run: `make code-sweep` (the ac bench at tt through `signoff sim`, then
benches/code_sweep.py), released filter, schematic.

| code | fc | attenuation at 2 fc | peak | dc gain |
|---:|---:|---:|---:|---:|
| 0 | 352.0 kHz | 25.45 dB | 0.379 dB | -0.81 dB |
| 1 | 685.2 kHz | 25.66 dB | 0.582 dB | -0.73 dB |
| 3 | 1.331 MHz | 25.94 dB | 0.875 dB | -0.64 dB |
| 7 | 2.580 MHz | 26.32 dB | 1.335 dB | -0.55 dB |
| 15 | 4.993 MHz | 26.86 dB | 2.024 dB | -0.48 dB |
| 31 | 9.630 MHz | 27.52 dB | 2.898 dB | -0.42 dB |
| 63 | 18.54 MHz | 28.03 dB | 3.794 dB | -0.40 dB |
| 64 | 18.81 MHz | 28.04 dB | 3.833 dB | -0.40 dB |
| 127 | 36.23 MHz | 28.78 dB | 3.988 dB | -0.46 dB |

The code-0 cutoff is 352 kHz where a linear law from full code would give
283 kHz. The cell's Gm at code 0 is 1.33 times its share of the full-code
Gm, from the fixed bias shares of its amplifiers (cell budget run,
doc/notes/cell-candidates.md). The row's limit is 650 kHz.

The first cut's sweep (same command, before this release) ran from
220 kHz to 27.6 MHz, with 16.0 dB at twice the cutoff at codes 63 and 64.

## The release with the ladder at 1 : 2 : 1

`make code-sweep` on this release (extracted lwt_gm, tt):

| code | fc | gain at 2 fc below dc | peaking | dc gain |
|---:|---:|---:|---:|---:|
| 0 | 286 kHz | 18.3 dB | 0.07 dB | -0.80 dB |
| 1 | 561 kHz | 18.6 dB | 0.11 dB | -0.72 dB |
| 3 | 1.10 MHz | 19.0 dB | 0.19 dB | -0.64 dB |
| 7 | 2.18 MHz | 19.7 dB | 0.35 dB | -0.55 dB |
| 15 | 4.35 MHz | 20.7 dB | 0.66 dB | -0.47 dB |
| 31 | 8.71 MHz | 22.5 dB | 1.17 dB | -0.42 dB |
| 63 | 17.7 MHz | 27.9 dB | 1.93 dB | -0.39 dB |
| 64 | 18.0 MHz | 28.1 dB | 1.95 dB | -0.39 dB |
| 127 | 36.8 MHz | 39.9 dB | 4.15 dB | -0.45 dB |

The low codes are now Butterworth (18.1 dB at twice the cutoff for the
ideal response). The peaking grows with the code, past 1 dB from code 31
on, because the cell's lag at its own cutoff grows with the cutoff: the
core loop's bandwidth follows I_t, but the gate and feed-forward MIMs are
fixed. The crossings were not rerun on this release.
