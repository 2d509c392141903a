# Crossings of process, supply, temperature and passives

The filter's shortest benches (ac and core_loop at both end codes, cm_loop
at both end codes, noise at full code) were run outside CI at the 16
crossings of ss or ff, 1.62 or 1.98 V, -20 or 85 C, and resistors and MIM
high or low, with the drawn lwt_gm's extraction in all eight places and
schematic lwt_bias and lwt_dac7, plain ngspice on the kit's corner models:

    python3 benches/crossings.py --extracted build/signoff/gm_cell/netlists/lwt_gm.spice

(run at commit 84f90ab, whose cell is that of this release). Every run
gave its figures except cm_loop at code 0 at ss, 1.98 V, 85 C, passives
high, which was stopped by the machine running out of memory while other
simulations ran; it was run again alone (`--case ss,1.98,85,high --bench
cm_loop`) and read 51.3 deg.

| process | vdd | temp | passives | fc, code 0 | fc, code 127 | 2 fc, code 127 | peak, code 127 | core loop, code 0 | core loop, code 127 | CM loop, worst | quad tail V_DS | noise |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1.62 | -20 | high | 256 kHz | 36.1 MHz | 40.5 dB | 1.3 dB | 50.6 deg | 51.6 deg | 53.7 deg | 0.13 V | **60.6** |
| ss | 1.62 | -20 | low | 384 kHz | 40.8 MHz | 43.8 dB | **23.0 dB** | 47.5 deg | 55.5 deg | 52.3 deg | 0.16 V | 53.8 |
| ss | 1.62 | 85 | high | 190 kHz | 26.9 MHz | 32.2 dB | 0 dB | 45.8 deg | 51.4 deg | 52.3 deg | 0.31 V | **78.9** |
| ss | 1.62 | 85 | low | 268 kHz | 35.2 MHz | 41.2 dB | **7.1 dB** | **43.3 deg** | 51.9 deg | 50.3 deg | 0.37 V | **72.8** |
| ss | 1.98 | -20 | high | 296 kHz | 36.1 MHz | 37.0 dB | **3.2 dB** | 55.3 deg | 55.0 deg | 52.2 deg | 0.22 V | 52.6 |
| ss | 1.98 | -20 | low | 391 kHz | 44.3 MHz | 44.0 dB | **12.5 dB** | 53.3 deg | 56.0 deg | 51.2 deg | 0.24 V | 50.6 |
| ss | 1.98 | 85 | high | 205 kHz | 24.2 MHz | 23.5 dB | 0.2 dB | 51.5 deg | 54.3 deg | 51.3 deg | 0.44 V | **71.5** |
| ss | 1.98 | 85 | low | 270 kHz | 36.7 MHz | 40.4 dB | **2.9 dB** | 52.1 deg | 52.3 deg | 51.3 deg | 0.47 V | **69.3** |
| ff | 1.62 | -20 | high | 283 kHz | 35.6 MHz | 39.0 dB | **3.2 dB** | 54.1 deg | 51.5 deg | 52.4 deg | 0.15 V | 55.5 |
| ff | 1.62 | -20 | low | 408 kHz | 42.2 MHz | 44.6 dB | **22.0 dB** | 51.8 deg | 55.3 deg | 51.3 deg | 0.18 V | 50.6 |
| ff | 1.62 | 85 | high | 201 kHz | 25.7 MHz | 28.9 dB | 0 dB | 50.3 deg | 54.2 deg | 51.3 deg | 0.34 V | **74.1** |
| ff | 1.62 | 85 | low | 280 kHz | 35.7 MHz | 41.2 dB | **6.2 dB** | 47.6 deg | 54.2 deg | 49.5 deg | 0.40 V | **69.4** |
| ff | 1.98 | -20 | high | 313 kHz | 37.1 MHz | 37.2 dB | **4.1 dB** | 57.0 deg | 53.0 deg | 51.3 deg | 0.26 V | 49.7 |
| ff | 1.98 | -20 | low | 413 kHz | 46.1 MHz | 44.9 dB | **13.0 dB** | 55.9 deg | 56.4 deg | 50.5 deg | 0.28 V | 47.9 |
| ff | 1.98 | 85 | high | 215 kHz | 25.2 MHz | 24.4 dB | 0.4 dB | 54.9 deg | 56.0 deg | 50.5 deg | 0.49 V | **67.7** |
| ff | 1.98 | 85 | low | 285 kHz | 37.3 MHz | 40.5 dB | **3.3 dB** | 55.1 deg | 54.2 deg | 50.9 deg | 0.52 V | **65.7** |

Noise is in nV/rtHz at 2 MHz, full code. Bold marks a locked limit missed
(noise at most 60, core loop margin at least 45 deg) and a peak over the
project's 1 dB. The core loop column is the smaller of the differential
and common-mode margins. Every fc at code 0 is under 650 kHz, every fc at
code 127 over 20 MHz, every gain at twice the cutoff over 15 dB, and every
common-mode loop margin over 45 deg.

What the crossings show beyond the locked corners:

1. Cold with passives low: the full-code response peaks 12-23 dB, with
   fc at 41-46 MHz, at ss and ff and both supplies. The low MIM shrinks every node
   capacitor, and the cold cell lags least at its cutoff, so the ladder is
   under-damped there (review row N4). At 23 dB the filter is close to
   oscillating; the function and im3 benches were not run at these
   crossings.
2. The core loop's margin at code 0 falls to 43.3 deg at ss, 1.62 V,
   85 C with passives low (45.8 deg with passives high), against the
   locked 45 deg. The locked slow_hot corner (passives high) reads
   45.8 deg in this run.
3. Hot: noise reads 66-79 nV/rtHz at every hot crossing, and 60.6 at ss,
   1.62 V, -20 C with passives high (the locked slow_cold corner); this is
   the noise row of signoff/pending.
4. The quad's tail V_DS is under the 0.2 V of review row R9 at the four
   cold crossings with 1.62 V, as at slow_cold.

The first two are on signoff/pending as project rows, and the third
under the noise row.

## Earlier runs

The schematic release before the drawn cell (same command without
--extracted) read peaks of 13-22 dB at the cold, passives-low crossings,
noise of 67-78 nV/rtHz hot, and fc at code 127 of 20.9 MHz or more. The
first cut's run read fc at code 127 of 10.9-14.2 MHz at seven of the eight
crossings with passives high.
