# lizwidetune: a wide-tuning Gm-C channel-select filter (SKY130, 1.8 V)

lwt_lpf3 is the I channel of the channel-select filter of a wearable radio's
direct-conversion receiver: a third-order Butterworth Gm-C lowpass whose
cutoff follows a 7-bit code from 650 kHz (code 0) to 20 MHz (full code) at
every corner, in SKY130 at 1.62-1.98 V and -20 to 85 C. Its transconductor
is a triode-MOS V-I core held in a feedback loop, followed by a weak-
inversion translinear multiplier scaled by the tune current, so that
Gm = F I_tune / V_cm (the technique of "A Wide Tuning Range Gm-C Filter for
Multi-Mode CMOS Direct-Conversion Wireless Receivers", Lo, Hung and Ismail,
IEEE Journal of Solid-State Circuits, 2009, Sections II-III).

This release is the first cut: every block as transistors (schematic), the
whole filter tuning at the typical corner, every bench of the locked rows in
place. Corners, mismatch and the drawn transconductor are the next work;
what is not met or not built is listed in `signoff/pending`.

## Block diagram

```
 iref 10 uA ->+----------+  vcm (0.25 V, also to the mixer)
              | lwt_bias |-----------------------------------------------+
 tune[6:0] -->| lwt_dac7 |  itune 1..8 ((code+1) x 0.1 uA), ibias 1..8   |
              +----------+-------------+---------------------------------+
                                       | (to each of the eight cells)
 inp/inn -500R-> Gin1 --+
                 Gin2 --+-> node 1 --> G12 --> node 2 --> G23 --> node 3 -> outp/outn
                  Gs <--+ (self)  <-- G21 <--+  <-- G32 <--+     GL (self)  PGA 1 pF
              C1 + lead R        C2 + lead R        C3 + lead R (+ 1 pF)

 lwt_gm (one of eight identical cells):
   lwt_vicore: two folded-cascode amplifiers force each triode drain X to its
               input; triode pair M13/M14 (gates at vdd)
   lwt_mult:   translinear quad M1-M4 (one W/L), source device M17, 2 I_t tail,
               pfet cascodes, the cell's I_t bias lines
   lwt_cmfb:   fixed sink pair (0.4 I_t) and a CMFB-driven pair; two pfet pairs
               (outp, outn against vcm) with split-drain injection and a D2 mirror
```

Files: `cells/` (one block a file: lwt_lpf3, lwt_gm, lwt_vicore, lwt_mult,
lwt_cmfb, lwt_bias, lwt_dac7), `sizing/` (Python sizing from block runs),
`benches/` (plain ngspice decks, one a row family), `measure/` (Python
measurement code: -3 dB, coherent IM3, mask, offset, settling), `tests/`
(pytest; `tests/cases/` inputs written here, `tests/faults/` planted bugs),
`signoff/` (filter.toml, the copy of the locked limits, the pending list),
`doc/` (datasheet, the review table `doc/design_review.rst`, notes on design
failures, plots).

## Results at the typical corner (schematic)

Every figure below comes from the schematic (no layout is drawn yet) at tt
(1.8 V, 27 C). "run" is the command that made it; `signoff run` is
`signoff run signoff/filter.toml` of this release, `sim BENCH` is
`signoff sim signoff/filter.toml BENCH --corner tt`.

| row (locked limit) | tt figure | run | status at tt |
|---|---|---|---|
| fc at code 0 (<= 650 kHz) | 220 kHz | signoff run (ac) | met |
| fc at full code (>= 20 MHz) | 27.6 MHz | signoff run (ac) | met |
| gain at 2 fc below dc (>= 15 dB) | 19.7 dB (code 0), 17.8 dB (code 127) | signoff run (ac) | met |
| IM3, 8 + 9 MHz, 200 mVpp each (<= -35 dBc) | -39.0 dBc | signoff run (im3) | met at tt; missed at fast_hot |
| noise at 2 MHz, full code (<= 60 nV/rtHz) | 87.5 nV/rtHz | signoff run (noise) | missed |
| offset sigma, 30 samples (<= 5 mV) | 5.87 mV (code 0), 5.94 mV (code 127) | signoff run (offset) | missed |
| supply current, full code (<= 6 mA) | 5.76 mA | signoff run (startup) | met |
| function mask, tt (>= 0 dB) | 0.98 dB | signoff run (function) | met |
| start-up settling (<= 20 us) | 14.2 us (code 0), 0.79 us (code 127) | signoff run (startup) | met |
| common-mode loop margin (>= 45 deg) | 48.6 deg (code 0), 76.3 deg (code 127) | signoff run (cm_loop) | met |
| core loop margin, both loops (>= 45 deg) | 47.3 deg (code 0), 53.9 deg (code 127) | signoff run (core_loop) | met |
| core loop margin, common mode (project row, >= 45 deg) | 82.8 deg (code 0), 79.4 deg (code 127) | signoff run (core_loop) | met |
| model's cutoff against the transistors (<= 5 %) | not built | - | pending |

Other figures at tt: dc gain -1.8 dB (code 0) and -2.4 dB (code 127), peak
0.04 and 0 dB (sim ac); the cell's Gm 317 uS at full code, 4.0 uS at code 0,
Gm/(F I_t/V_cm) 0.97 at full code and 1.38 at code 0 (make gm-sweep); the
cell's Gm lags 27 deg at 20 MHz (sim core_loop, phase_err_deg). The corner
figures and the misses are in `doc/datasheet.md` and `signoff/pending`.

## Commands

    make sim      # the main job: the filter's AC response (both end codes) and function at tt
    make test     # the tests: pytest, then signoff run on the whole configuration, then the pending list

`make sizing` reruns the sizing scripts, `make gm-sweep` the one-cell Gm
sweep (R1), `make plots` the datasheet's curves.

## Tools

The project needs ngspice 45, Python 3 with numpy and pytest (matplotlib for
`make plots` only), the SKY130 kit under `$PDK_ROOT/sky130A`, and `signoff`,
the project's sign-off tool (`signoff help`). signoff judges the benches'
figures against the locked rows at every corner; a run ends in SIGNOFF PASS,
OPEN, PARTIAL or FAIL, and only a last line of SIGNOFF PASS is signed off.
This release ends in SIGNOFF OPEN: what fails is on `signoff/pending`.
