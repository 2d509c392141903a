# Crossings of process, supply, temperature and passives

The filter's shortest benches (ac and core_loop at both end codes, cm_loop
at both end codes, noise at full code) were run outside CI at the 16
crossings of ss or ff, 1.62 or 1.98 V, -20 or 85 C, and resistors and MIM
high or low, with the drawn lwt_gm's extraction in all eight places and
schematic lwt_bias and lwt_dac7, plain ngspice on the kit's corner models:

    python3 benches/crossings.py --extracted build/signoff/gm_cell/netlists/lwt_gm.spice

The run was made with the circuit of commit 6bb76b6 (the tree differed
from it in documents only), four instances of the script at once with
one process, supply and temperature pair each (`--case`, `--jobs 2`).
Every run gave its figures. cm_loop takes its loop gain by double
injection.

| process | vdd | temp | passives | fc, code 0 | fc, code 127 | 2 fc, code 127 | peak, code 127 | core loop, code 0 | core loop, code 127 | CM loop, worst | quad tail V_DS | noise |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1.62 | -20 | high | 255 kHz | 36.0 MHz | 41.5 dB | **1.8 dB** | 50.2 deg | 50.7 deg | 52.5 deg | 0.13 V | **60.3** |
| ss | 1.62 | -20 | low | 370 kHz | 40.3 MHz | 44.9 dB | **28.7 dB** | 47.1 deg | 52.9 deg | 52.4 deg | 0.15 V | 54.2 |
| ss | 1.62 | 85 | high | 188 kHz | 25.9 MHz | 31.4 dB | 0.0 dB | 45.6 deg | 50.5 deg | 53.0 deg | 0.31 V | **78.3** |
| ss | 1.62 | 85 | low | 264 kHz | 34.8 MHz | 41.9 dB | **7.4 dB** | **43.2 deg** | 51.0 deg | 52.2 deg | 0.37 V | **71.8** |
| ss | 1.98 | -20 | high | 261 kHz | 33.8 MHz | 34.9 dB | 0.5 dB | 54.6 deg | 49.0 deg | 49.6 deg | 0.17 V | 57.5 |
| ss | 1.98 | -20 | low | 340 kHz | 43.4 MHz | 45.3 dB | **8.7 dB** | 52.1 deg | 50.2 deg | 46.8 deg | 0.16 V | 55.2 |
| ss | 1.98 | 85 | high | 203 kHz | 23.8 MHz | 23.3 dB | 0.2 dB | 51.4 deg | 53.9 deg | 52.2 deg | 0.44 V | **71.0** |
| ss | 1.98 | 85 | low | 268 kHz | 36.0 MHz | 40.7 dB | **2.9 dB** | 52.0 deg | 51.8 deg | 52.2 deg | 0.47 V | **68.3** |
| ff | 1.62 | -20 | high | 281 kHz | 35.5 MHz | 39.9 dB | **3.4 dB** | 53.9 deg | 50.8 deg | 50.6 deg | 0.15 V | 55.2 |
| ff | 1.62 | -20 | low | 395 kHz | 41.6 MHz | 45.6 dB | **24.0 dB** | 51.5 deg | 53.9 deg | 51.2 deg | 0.17 V | 50.7 |
| ff | 1.62 | 85 | high | 199 kHz | 25.0 MHz | 28.5 dB | 0.0 dB | 50.2 deg | 53.5 deg | 52.4 deg | 0.34 V | **73.5** |
| ff | 1.62 | 85 | low | 276 kHz | 35.2 MHz | 41.8 dB | **6.4 dB** | 47.5 deg | 53.3 deg | 51.7 deg | 0.40 V | **68.2** |
| ff | 1.98 | -20 | high | 279 kHz | 34.4 MHz | 34.6 dB | **1.8 dB** | 55.9 deg | 47.9 deg | 46.4 deg | 0.19 V | 53.6 |
| ff | 1.98 | -20 | low | 361 kHz | 44.0 MHz | 45.1 dB | **9.2 dB** | 54.4 deg | 49.3 deg | **44.3 deg** | 0.18 V | 51.8 |
| ff | 1.98 | 85 | high | 213 kHz | 24.7 MHz | 24.1 dB | 0.5 dB | 54.8 deg | 55.7 deg | 51.8 deg | 0.49 V | **67.2** |
| ff | 1.98 | 85 | low | 282 kHz | 36.6 MHz | 40.7 dB | **3.4 dB** | 55.1 deg | 53.9 deg | 51.9 deg | 0.52 V | **64.6** |

Noise is in nV/rtHz at 2 MHz, full code. Bold marks a locked limit missed
(noise at most 60, loop margins at least 45 deg) and a peak over the
project's 1 dB. The core loop column is the smaller of the differential
and common-mode margins, and the CM loop column the smaller of both end
codes. Every fc at code 0 is under 650 kHz, every fc at code 127 over
20 MHz, and every gain at twice the cutoff over 15 dB.

What the crossings show beyond the locked corners:

1. Cold with passives low: the full-code response peaks 24-29 dB at
   1.62 V and 9 dB at 1.98 V, with fc at 40-44 MHz, at ss and ff. The low
   MIM shrinks every node capacitor, and the cold cell lags least at its
   cutoff, so the ladder is under-damped there (review row N4). The
   release before the common-mode fix reads 28.6, 23.7 and 8.8 dB at ss,
   1.62 V, ff, 1.62 V and ff, 1.98 V (same script, its extracted cell), so
   the fix did not make these. At 24-29 dB the filter is close to
   oscillating; the function and im3 benches were not run at these
   crossings.
2. The core loop's margin at code 0 falls to 43.2 deg at ss, 1.62 V,
   85 C with passives low (45.6 deg with passives high, the locked
   slow_hot corner).
3. The common-mode loop's margin at code 127 falls to 44.3 deg at ff,
   1.98 V, -20 C with passives low, at node 3. The release before the
   fix reads 39.3 deg there with the same bench (46.4 deg at ff, 1.98 V,
   -20 C with passives high in this run).
4. Hot: noise reads 65-78 nV/rtHz at every hot crossing, and 60.3 at ss,
   1.62 V, -20 C with passives high (the locked slow_cold corner); this is
   the noise row of signoff/pending.
5. The quad's tail V_DS is under the 0.2 V of review row R9 at the eight
   cold crossings, as at slow_cold.

The first three are on signoff/pending as project rows, and the fourth
under the noise row.

## Earlier runs

The schematic release before the drawn cell (same command without
--extracted) read peaks of 13-22 dB at the cold, passives-low crossings,
noise of 67-78 nV/rtHz hot, and fc at code 127 of 20.9 MHz or more. The
first cut's run read fc at code 127 of 10.9-14.2 MHz at seven of the eight
crossings with passives high.
