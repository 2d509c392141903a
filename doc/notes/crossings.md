# Crossings of process, supply, temperature and passives

`make crossings` (benches/crossings.py) ran the released filter's shortest
benches outside CI at the 16 crossings of ss or ff, 1.62 or 1.98 V, -20 or
85 C, and resistors and MIM high or low. The runs used plain ngspice on the
kit's corner models (schematic). Every run finished, and no figure failed
to appear. The table below keeps the figures that move. The core-loop
margins at code 0 are 51.1 deg or more, and the common-mode loop margins
are 48.2 deg or more at every crossing.

| process | vdd | temp | passives | fc, code 0 | fc, code 127 | 2 fc, code 127 | peak, code 127 | core loop, code 127 | quad tail V_DS | noise |
|---|---|---|---|---|---|---|---|---|---|---|
| ss | 1.62 | -20 | high | 314 kHz | 30.7 MHz | 21.4 dB | 0 dB | 46.7 deg | 0.13 V | 59.6 |
| ss | 1.62 | -20 | low | 475 kHz | 48.5 MHz | 39.1 dB | **17.9 dB** | 49.8 deg | 0.16 V | 52.8 |
| ss | 1.62 | 85 | high | 233 kHz | 20.9 MHz | 17.2 dB | 0 dB | 48.5 deg | 0.31 V | **77.8** |
| ss | 1.62 | 85 | low | 335 kHz | 36.7 MHz | 28.4 dB | 1.8 dB | 49.6 deg | 0.37 V | **71.9** |
| ss | 1.98 | -20 | high | 362 kHz | 35.7 MHz | 28.4 dB | 3.7 dB | 57.0 deg | 0.22 V | 53.0 |
| ss | 1.98 | -20 | low | 487 kHz | 47.6 MHz | 33.2 dB | **13.3 dB** | 55.2 deg | 0.24 V | 51.0 |
| ss | 1.98 | 85 | high | 252 kHz | 24.4 MHz | 22.9 dB | 0 dB | 55.4 deg | 0.44 V | **71.7** |
| ss | 1.98 | 85 | low | 339 kHz | 35.1 MHz | 26.3 dB | 2.1 dB | 53.7 deg | 0.47 V | **69.6** |
| ff | 1.62 | -20 | high | 343 kHz | 34.6 MHz | 28.9 dB | 3.2 dB | 52.5 deg | 0.15 V | 55.4 |
| ff | 1.62 | -20 | low | 503 kHz | 46.7 MHz | 37.0 dB | **21.3 dB** | 55.8 deg | 0.18 V | 50.6 |
| ff | 1.62 | 85 | high | 246 kHz | 23.7 MHz | 21.8 dB | 0 dB | 53.9 deg | 0.34 V | **74.0** |
| ff | 1.62 | 85 | low | 349 kHz | 36.6 MHz | 29.6 dB | 3.8 dB | 54.5 deg | 0.40 V | **69.6** |
| ff | 1.98 | -20 | high | 379 kHz | 36.6 MHz | 30.6 dB | 6.7 dB | 56.8 deg | 0.26 V | 51.1 |
| ff | 1.98 | -20 | low | 511 kHz | 47.4 MHz | 33.9 dB | **21.8 dB** | 59.8 deg | 0.28 V | 49.4 |
| ff | 1.98 | 85 | high | 263 kHz | 25.8 MHz | 25.4 dB | 0.8 dB | 59.6 deg | 0.49 V | **69.0** |
| ff | 1.98 | 85 | low | 358 kHz | 36.1 MHz | 28.8 dB | 4.2 dB | 58.4 deg | 0.52 V | **67.1** |

Noise is in nV/rtHz at 2 MHz, full code. Bold marks a locked limit missed
(noise at most 60). Bold also marks a peak above 10 dB. No row limits the
peak, but a peak that high is near an oscillation, and the function and
im3 benches were not run there.

The crossings that the locked corners do not hold show two cases:

1. Cold with passives low: the full-code response peaks 13-22 dB at
   45-48 MHz, at ss and ff and at both supplies. The MIM low corner shrinks
   every node capacitor, and the cold cell lags least at its cutoff. The
   node capacitors are then too small for the cell's phase there, and the
   ladder is under-damped. This case is kept as a project finding in
   doc/design_review.rst (N4). It is not a locked row, because the locked
   corners pair cold with passives high.
2. Hot: noise reads 67-78 nV/rtHz at every hot crossing. It is the noise
   row of signoff/pending, at the crossings that the locked corners do not
   hold.

fc at code 127 stays at 20.9 MHz or more and fc at code 0 at 511 kHz or
less, and the gain at twice the cutoff stays at 17.2 dB or more. The
quad's tail V_DS is under the 0.2 V of R9 at the four cold crossings with
1.62 V, as at slow_cold.

The first cut's crossings run (same command, before this release) read
fc at code 127 of 10.9-14.2 MHz at seven of the eight crossings with
passives high.
