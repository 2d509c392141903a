# lwt_lpf3 datasheet (first cut, schematic)

lwt_lpf3 is a third-order Butterworth Gm-C lowpass, the I channel, in
SKY130 at 1.62-1.98 V and -20 to 85 C, with its cutoff set by a 7-bit code
(static pins tune0..tune6). All figures are from the schematic (ngspice 45
on the kit's models, with junction areas and estimated wire loads), since
no layout is drawn yet. The first cut is judged at the four locked
corners:

- tt (1.8 V, 27 C)
- slow_cold (ss, 1.62 V, -20 C, resistors and MIM high)
- slow_hot (ss, 1.62 V, 85 C, resistors and MIM high)
- fast_hot (ff, 1.98 V, 85 C, resistors and MIM low)

## Ports

This section gives the ports of the filter and of the blocks that you
connect when you use a block on its own: the transconductor lwt_gm, the
bias block lwt_bias and the tune DAC lwt_dac7. Currents are dc, with their
direction at the pin. The levels and currents are the design values that
sizing/dac_bias.py and the cells set, at tt, slow_cold and fast_hot
(schematic), unless a run is named. The vcm levels are from the dac bench
of `signoff run signoff/filter.toml` of this release, at the four locked
corners.

### lwt_lpf3

| pin | direction | level | current |
|---|---|---|---|
| inp, inn | in | differential, common mode on vcm, from 500 ohm a side | gates only |
| outp, outn | out | differential, common mode 0.25 V (vcm), into 1 pF a side | no dc load |
| vcm | out | 0.255 V (tt), 0.282 V (slow_cold), 0.297 V (slow_hot), 0.227 V (fast_hot) | drives gates only |
| iref | in | 0.70-0.77 V (an nfet V_GS) | 10 uA into the pin, from a higher node |
| tune0..tune6 | in | static code bits, vdd = 1, vss = 0, tune0 the LSB | gates only |
| vdd, vss | supply | 1.62-1.98 V | supply current in the table below |

### lwt_gm

| pin | direction | level | current |
|---|---|---|---|
| inp, inn | in | common mode 0.25 V (vcm) | gates only |
| outp, outn | out | common mode 0.25 V (the ladder node) | differential Gm (v(inp) - v(inn)), sourced into the load |
| cmsp, cmsn | in | tied to outp, outn | gates only |
| vcm | in | 0.25 V | gates only |
| itune | in | nfet diode, within 0.3-1.0 V | (code + 1) x 0.1 uA into the pin (I_t/8) |
| ibias | in | nfet diode | 5 uA into the pin |
| vdd, vss | supply | 1.62-1.98 V | - |

Gm is F I_t/V_cm: 317 uS at code 127 and 4.0 uS at code 0 (make gm-sweep,
tt, schematic). The itune pin is also the cell's nfet I_t line, and the
fixed sinks of lwt_cmfb hang on it, about 530 um2 of gate in all. cmsp and
cmsn are apart only in the cm_loop bench, which breaks the common-mode loop
there. lwt_gm is built from lwt_vicore, lwt_mult and lwt_cmfb, so a deck
that uses it includes cells/lwt_gm.spice, lwt_vicore.spice, lwt_mult.spice
and lwt_cmfb.spice. signoff/filter.toml lists the four as the cell's
schematic.

### lwt_bias

| pin | direction | level | current |
|---|---|---|---|
| iref | in | 0.70-0.77 V (an nfet V_GS) | 10 uA into the pin, from a higher node |
| iunit | out | 0.73-0.81 V (lwt_dac7's unit gate line), up to 1.12 V at slow_cold | 20 uA out of the pin |
| idac | in | vdd - V_SG, 0.46 V at slow_cold and full code, up to 1.3 V | (code + 1) x 0.4 uA out of the pin, drawn by lwt_dac7 |
| vcm | out | 0.255 V (tt), 0.282 V (slow_cold), 0.297 V (slow_hot), 0.227 V (fast_hot) | drives gates only |
| itune1..itune8 | out | 0.3-1.0 V, up to 1.13 V at slow_cold | (code + 1) x 0.1 uA (idac/4) out of each pin |
| ibias1..ibias8 | out | the cell's nfet diode | 5 uA (iref/2) out of each pin |
| vdd, vss | supply | 1.62-1.98 V | 244 uA with lwt_dac7 at code 127, iref included |

### lwt_dac7

| pin | direction | level | current |
|---|---|---|---|
| tune0..tune6 | in | static code bits, vdd = 1, vss = 0, tune0 the LSB | gates only |
| iunit | in | 0.73-0.81 V (the unit gate line) | 20 uA into the pin, the reference of 50 units |
| idac | out | needs 0.30-0.37 V, held at 0.46 V or more by lwt_bias | (code + 1) x 0.4 uA into the pin: 0.4 uA at code 0, 51.2 uA at code 127 |
| vdd, vss | supply | 1.62-1.98 V | none, since the DAC is nfet only |

The DAC keeps its vdd pin for the interface and for the layout's guard
ring.

## Characterisation at the four locked corners

Every figure in this section is from `signoff run signoff/filter.toml` of
this release (schematic). A figure in bold misses its limit, and "-" marks
a corner at which the row is not judged. A miss of a stretch limit does not
fail a run and is not marked. The rows that are not met are listed with
their reasons in `signoff/pending`.

| figure | tt | slow_cold | slow_hot | fast_hot | limit |
|---|---|---|---|---|---|
| fc at code 0 | 220 kHz | 190 kHz | 162 kHz | 315 kHz | <= 650 kHz |
| fc at code 127 | 27.6 MHz | 21.6 MHz | **11.8 MHz** | 31.2 MHz | >= 20 MHz (stretch 25) |
| gain at 2 fc below dc, code 0 / 127 | 19.7 / 17.8 dB | 19.4 / 19.8 dB | 19.2 / **7.6** dB | 20.7 / 28.6 dB | >= 15 dB |
| dc gain, code 0 / 127 | -1.8 / -2.4 dB | -2.7 / -2.2 dB | -1.9 / -2.4 dB | -1.7 / -3.8 dB | none |
| peak above dc gain, code 0 / 127 | 0.04 / 0 dB | 0.04 / 0.34 dB | 0 / 0 dB | 0.23 / 8.9 dB | none |
| IM3, 8 + 9 MHz, 200 mVpp each, code 127 | -39.0 dBc | **-32.5 dBc** | -44.7 dBc | **-29.5 dBc** | <= -35 dBc (stretch -45) |
| input noise at 2 MHz, code 127 (.noise estimate) | **87.5 nV/rtHz** | **87.4** | **114.3** | **90.8** | <= 60 |
| offset sigma, 30 samples, code 0 / 127 | **5.87 / 5.94 mV** | - | - | - | <= 5 mV (tt) |
| supply current, code 127 | 5.76 mA | 5.92 mA | 5.38 mA | 5.45 mA | <= 6 mA (tt) |
| function mask margin (1, 10, 150 MHz) | 0.98 dB | 0.75 dB | **-1.08 dB** | **-0.40 dB** | >= 0 dB |
| start-up settling, code 0 / 127 | 14.2 / 0.79 us | 19.2 / 1.06 us | 12.7 / 0.91 us | 10.6 / 0.59 us | <= 20 us |
| common-mode loop margin, worst node, code 0 / 127 | 48.6 / 76.3 deg | 50.2 / 86.6 | 47.8 / 79.1 | 48.9 / 72.4 | >= 45 deg |
| core loop margin, both loops, code 0 / 127 | 47.3 / 53.9 deg | 51.8 / 60.6 | **38.8** / 45.6 | 53.0 / 58.3 | >= 45 deg |
| core loop margin, common mode, code 0 / 127 | 82.8 / 79.4 deg | 91.9 / 91.1 | 80.4 / 77.2 | 74.0 / 71.9 | >= 45 deg (project row) |
| DAC step from code 63 to 64 less one LSB | -1.7e-4 LSB | -5.1e-5 | -9.8e-6 | 1.8e-4 | -0.5 to 0.5 LSB (project row) |

The supply current row is judged at tt alone, and the startup bench prints
the current at the other corners as well. The core loop bench opens both
loops and reports the smaller of the differential and common-mode
margins, which is the differential one at every corner and code. The
cell's Gm lags 27, 34.5, 25.6 and 33.4 deg at 20 MHz (tt, slow_cold,
slow_hot, fast_hot). The core amplifier output (the quad's gate) sits at
0.625 V (tt), 0.193 V (slow_cold), 0.547 V (slow_hot) and 1.029 V
(fast_hot), and the quad's tail keeps 0.257, 0.387, 0.255 and 0.172 V at
code 127.

## Response at tt

![ac response at tt](plots/ac_tt.png)

The plot shows the differential gain, outp - outn over the source
(500 ohm a side included), at codes 0, 16, 64 and 127. `make plots` made it
from `signoff sim signoff/filter.toml ac --corner tt --at code=0,16,64,127`
(schematic). The cutoffs are 0.22, 2.54, 9.15 and 27.6 MHz, the gain at
twice the cutoff is 19.7, 19.0, 16.0 and 17.8 dB below dc, and the dc gain
is -1.8 to -2.4 dB. The ladder's compensation of the cells' excess phase
is sized at full code and the lag is fixed in time, so the response is
over-damped at the middle codes. At code 64 fc is 9.2 MHz where the cells'
Gm alone (164 uS, make gm-sweep) would put about 14 MHz. The shoulder near
40 MHz comes from the lead resistors' zeros.

## Design notes

- Headroom at 1.62 V cold. The kit's pfet_01v8 needs 0.92 V of V_SG at
  43 nA per square (tt, the quad's density) and about 1.0 V at slow_cold.
  With M17's 0.26-0.39 V drop the quad's gates sit at 0.19 V at slow_cold,
  near the bottom of the folded-cascode output, and the quad's low current
  density (W/L 2400) is what keeps them above the rail there
  (sizing/gm_cell.py and sim core_loop, schematic).
- Device choice. Every matched pfet is pfet_01v8, because the lvt device's
  mismatch is about twice as large. The lvt device is used only for M17
  (its drop moves less with the corners) and for the cascodes of the bias
  block and the DAC.
- Capacitors. The MIM density is 2.03 fF/um2 (tt), and every node
  capacitor has a series res_high_po lead resistor. The ladder holds
  20.2 pF of MIM (both sides), each cell 2.7 pF (its gate-node capacitors)
  and vcm 3.2 pF.
- The misses and their causes are on `signoff/pending`, the review findings
  in `doc/design_review.rst`, and the design failures met on the way in
  `doc/notes/`. The candidate transconductors and their one-cell budgets
  at the four corners (`make cell-budget`) are in
  `doc/notes/cell-candidates.md`, and none of them is in the filter yet.
  The reasons for each block's sizes are in
  `doc/notes/lwt_lpf3-ladder.md` and in `doc/notes/lwt_vicore-sizing.md`,
  `lwt_mult-sizing.md`, `lwt_cmfb-sizing.md`, `lwt_bias-sizing.md` and
  `lwt_dac7-sizing.md`.
