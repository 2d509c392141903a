# Cutoff against code

With the complementary cell (this release), the cutoff rises at every code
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
