# lwt_lpf3 datasheet (schematic)

lwt_lpf3 is a third-order Butterworth Gm-C lowpass, the I channel, in
SKY130 at 1.62-1.98 V and -20 to 85 C. A 7-bit code on the static pins
tune0..tune6 sets its cutoff. Every figure here is from the schematic
(ngspice 45 on the kit's models, with junction areas and estimated wire
loads), because no layout is drawn yet. The filter is judged at the four
locked corners:

- tt (1.8 V, 27 C)
- slow_cold (ss, 1.62 V, -20 C, resistors and MIM high)
- slow_hot (ss, 1.62 V, 85 C, resistors and MIM high)
- fast_hot (ff, 1.98 V, 85 C, resistors and MIM low)

The transconductor in this release is the complementary cell:
- an nfet translinear quad;
- an lvt pfet triode pair with a current-source tail, held by nfet core
  amplifiers;
- cross-coupled feed-forward capacitors.

The ladder common mode (vcm) sits 0.45 V below vdd. The first cut, with
its pfet quad and vcm at 0.25 V, is kept in sizing/candidates/first_cut.

## Ports

This section gives the ports of the filter, and of the blocks that you
connect when you use a block on its own: the transconductor lwt_gm, the
bias block lwt_bias and the tune DAC lwt_dac7. Currents are dc, with their
direction at the pin. Levels and currents are from the dac and startup
benches of this release's `signoff run signoff/filter.toml` at the four
locked corners, unless another run is named.

### lwt_lpf3

| pin | direction | level | current |
|---|---|---|---|
| inp, inn | in | differential, common mode on vcm, from 500 ohm a side | gates only |
| outp, outn | out | differential, common mode on vcm, into 1 pF a side | no dc load |
| vcm | out | 1.343 V (tt), 1.115 V (slow_cold), 1.088 V (slow_hot), 1.574 V (fast_hot) | drives gates only, 45 kOhm source |
| iref | in | an nfet V_GS | 10 uA into the pin, from a higher node |
| tune0..tune6 | in | static code bits, vdd = 1, vss = 0, tune0 the LSB | gates only |
| vdd, vss | supply | 1.62-1.98 V | 5.84 mA at tt, code 127 |

vcm is 10 uA through 45 kOhm of res_high_po below vdd, so it follows
both the supply and the resistor corner. The mixer must bias its outputs
from it.

### lwt_gm

| pin | direction | level | current |
|---|---|---|---|
| inp, inn | in | common mode on vcm | gates, and 1.3 pF MIM each to the opposite quad gate |
| outp, outn | out | common mode on vcm (the ladder node) | differential Gm (v(inp) - v(inn)), sourced into the load |
| cmsp, cmsn | in | tied to outp, outn | gates only |
| vcm | in | vdd - 0.45 V | gates only |
| itune | in | nfet diode, 0.60-0.69 V | (code + 1) x 0.1 uA into the pin |
| ibias | in | nfet diode | the triode replica's copy: 6.5 uA (tt), 3.8 (slow_cold), 4.6 (slow_hot), 9.6 (fast_hot) |
| vdd, vss | supply | 1.62-1.98 V | 675 uA at tt, code 127 (cell budget run) |

Gm is 6.8 uS at code 0 and 649 uS at code 127 (tt). It is 634, 509 and
587 uS at code 127 at slow_cold, slow_hot and fast_hot (`python3
sizing/cell_budget.py sizing/candidates/released/candidate.toml`, one
cell, schematic, ideal bias currents at the levels above).

The itune pin is also the cell's nfet I_t line, with about 190 um2 of gate
on it. The line feeds:
- the quad's tail;
- the core amplifiers' tails;
- the CMFB tails;
- the pfet line of the output sources.

cmsp and cmsn are apart only in the cm_loop bench, which breaks the
common-mode loop there. lwt_gm is built from lwt_vicore, lwt_mult and
lwt_cmfb, so a deck that uses it includes cells/lwt_gm.spice,
lwt_vicore.spice, lwt_mult.spice and lwt_cmfb.spice. signoff/filter.toml
lists the four as the cell's schematic.

### lwt_bias

| pin | direction | level | current |
|---|---|---|---|
| iref | in | an nfet V_GS | 10 uA into the pin, from a higher node |
| iunit | out | lwt_dac7's unit gate line | 20 uA out of the pin |
| idac | in | vdd - V_SG, 0.46 V at slow_cold and full code, up to 1.02 V at fast_hot | (code + 1) x 0.4 uA out of the pin, drawn by lwt_dac7 |
| vcm | out | vdd - 0.45 V, as in lwt_lpf3 | drives gates only |
| itune1..itune8 | out | 0.60-0.69 V, the cell's diode | (code + 1) x 0.1 uA (idac/4) out of each pin |
| ibias1..ibias8 | out | the cell's nfet diode | 0.58 of the triode replica's current, as in lwt_gm |
| vdd, vss | supply | 1.62-1.98 V | 295 uA at tt with lwt_dac7 at code 127, iref included (262-331 uA over the corners) |

A replica finger of the cells' triode device, held by an amplifier at a
V_SD of n U_T ln 64, sets the ibias current. So the cells' triode V_DS is
proportional to temperature: 0.16 V at tt and 0.14-0.19 V over the corners.

### lwt_dac7

| pin | direction | level | current |
|---|---|---|---|
| tune0..tune6 | in | static code bits, vdd = 1, vss = 0, tune0 the LSB | gates only |
| iunit | in | the unit gate line | 20 uA into the pin, the reference of 50 units |
| idac | out | needs 0.30-0.37 V, held at 0.46 V or more by lwt_bias | (code + 1) x 0.4 uA into the pin: 0.4 uA at code 0, 51.2 uA at code 127 |
| vdd, vss | supply | 1.62-1.98 V | none, because the DAC is nfet only |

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
| fc at code 0 | 352 kHz | 314 kHz | 233 kHz | 358 kHz | <= 650 kHz |
| fc at code 127 | 36.2 MHz | 30.7 MHz | 20.9 MHz | 36.1 MHz | >= 20 MHz (stretch 25) |
| gain at 2 fc below dc, code 0 / 127 | 25.4 / 28.8 dB | 25.2 / 21.4 dB | 24.9 / 17.2 dB | 25.4 / 28.8 dB | >= 15 dB |
| dc gain, code 0 / 127 | -0.81 / -0.46 dB | -0.76 / -0.25 dB | -0.88 / -0.28 dB | -0.92 / -1.17 dB | none |
| peak above dc gain, code 0 / 127 | 0.38 / 3.99 dB | 0.17 / 0 dB | 0 / 0 dB | 0.37 / 4.17 dB | none |
| IM3, 8 + 9 MHz, 200 mVpp each, code 127 | -47.0 dBc | -39.6 dBc | -41.5 dBc | -50.3 dBc | <= -35 dBc (stretch -45) |
| input noise at 2 MHz, code 127 (.noise estimate) | 59.8 nV/rtHz | 59.6 | **77.8** | **67.1** | <= 60 |
| offset sigma, 30 samples, code 0 / 127 | 4.05 / 2.91 mV | - | - | - | <= 5 mV (tt) |
| supply current, code 127 | 5.84 mA | 4.51 mA | 5.13 mA | 7.27 mA | <= 6 mA (tt) |
| function mask margin (1, 10, 150 MHz) | 0.39 dB | 0.15 dB | **-0.27 dB** | 0.56 dB | >= 0 dB |
| start-up settling, code 0 / 127 | 11.0 / 2.2 us | 15.2 / 3.0 us | 9.7 / 2.8 us | 7.3 / 1.9 us | <= 20 us |
| common-mode loop margin, worst node, code 0 / 127 | 50.7 / 50.9 deg | 54.3 / 50.8 | 53.2 / 51.7 | 52.0 / 54.3 | >= 45 deg |
| core loop margin, both loops, code 0 / 127 | 57.7 / 55.7 deg | 52.4 / 46.7 | 53.4 / 48.5 | 59.5 / 58.4 | >= 45 deg |
| core loop margin, common mode, code 0 / 127 | 57.7 / 60.8 deg | 52.4 / 51.0 | 53.4 / 61.6 | 59.5 / 64.2 | >= 45 deg (project row) |
| DAC step from code 63 to 64 less one LSB | -1.7e-4 LSB | -5.1e-5 | -9.8e-6 | 1.8e-4 | -0.5 to 0.5 LSB (project row) |

The supply current row is judged at tt alone. The startup bench prints the
current at the other corners as well, and at fast_hot it is 7.27 mA. The
replica bias raises I1 there to 155 uA a side against 104 uA at tt. The
core loop bench opens both loops. At code 0 the common-mode margin is the
smaller one at every corner, and at code 127 the differential margin is.

At full code, the core_loop bench gives these operating figures:

| figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| cell's Gm lag at 20 MHz, deg | 17.9 | 17.3 | 19.1 | 17.1 |
| core amplifier output (the quad's gate), V | 0.94 | 0.79 | 0.93 | 1.16 |
| quad's tail V_DS, V | 0.29 | 0.13 | 0.31 | 0.52 |

The lag is measured with the cell on node 1's MIM, without the ladder.

## Response at tt

![ac response at tt](plots/ac_tt.png)

The plot shows the differential gain, outp - outn over the source
(500 ohm a side included), at codes 0, 16, 64 and 127. `make plots` made it
from `signoff sim signoff/filter.toml ac --corner tt --at code=0,16,64,127`
(schematic).

| code | cutoff | gain at twice the cutoff, below dc | peak | dc gain |
|---|---|---|---|---|
| 0 | 0.35 MHz | 25.4 dB | 0.4 dB | -0.81 dB |
| 16 | 5.29 MHz | 26.9 dB | 2.1 dB | -0.47 dB |
| 64 | 18.8 MHz | 28.0 dB | 3.8 dB | -0.40 dB |
| 127 | 36.2 MHz | 28.8 dB | 4.0 dB | -0.46 dB |

The peaking grows with the code, because the feed-forward capacitors are
fixed while the core loop's bandwidth follows I_t. The cell's phase at its
own cutoff therefore moves with the code. Below the peak the passband dips
0.7-0.9 dB under its dc gain, at about half the peak's frequency
(0.92 dB at 151 kHz for code 0, 0.74 dB at 13.2 MHz for code 127).
doc/notes/code-sweep.md gives nine codes.

## Design notes

- Common mode. The ladder common mode is vdd - 0.45 V, so the nfet quad
  and the nfet core amplifier pairs sit where an nfet has room. The lvt
  pfet triode pair and the output sources work in the 0.45 V above it. At
  slow_cold the CMFB-driven sources needed lvt devices to stay in range.
- Linearity against noise. The triode pair's V_DS is the core's linear
  range: a side's current moves by g_t times its input. V_DS is 0.16 V at
  tt, wide enough that a 0.2 V differential input keeps both core loops
  alive. Gm is about I_t/V_DS, so each extra 10 mV of V_DS costs about 6 %
  of Gm per unit of I_t, and the noise rows at slow_hot and fast_hot are
  where that shows. doc/notes/c-in-filter.md has the runs.
- Capacitors.
  - The MIM density is 2.03 fF/um2 (tt), and no node capacitor has a lead
    resistor.
  - The ladder holds 19.4 pF of MIM, both sides.
  - Each cell holds 9 pF of MIM: its gate capacitors and feed-forward
    capacitors.
  - Each cell also has a 27 pF nfet gate capacitor, 6800 um2, on its
    common-mode R-C branch.
  - vcm has 3.2 pF to vdd.
  - The area of those gate capacitors is the largest item of the drawn
    cell.
- The misses and their causes are on `signoff/pending`. The review
  findings are in `doc/design_review.rst`, and the design failures met on
  the way are in `doc/notes/`:
  - doc/notes/c-in-filter.md covers the cell's move into the filter;
  - doc/notes/cell-candidates.md has the one-cell budgets
    (`make cell-budget`);
  - doc/notes/corner-closure-attempts.md has the attempts on each row.
- The sizing notes named lwt_*-sizing.md and lwt_lpf3-ladder.md describe
  the first cut, except for the DAC, the mirrors and the start-up of
  lwt_bias, which this release keeps.
