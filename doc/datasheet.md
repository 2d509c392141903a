# lwt_lpf3 datasheet

lwt_lpf3 is a third-order Butterworth Gm-C lowpass, the I channel, in
SKY130 at 1.62-1.98 V and -20 to 85 C. A 7-bit code on the static pins
tune0..tune6 sets its cutoff. The transconductor lwt_gm is drawn, and the
filter's figures are simulated (ngspice 45 on the kit's models) with
Magic's extraction of the drawn cell, capacitance only, in all eight
places; lwt_bias, lwt_dac7 and the ladder's capacitors are schematic, with
junction areas and estimated wire loads. Each figure says which it is. The
filter is judged at the four locked corners:

- tt (1.8 V, 27 C)
- slow_cold (ss, 1.62 V, -20 C, resistors and MIM high)
- slow_hot (ss, 1.62 V, 85 C, resistors and MIM high)
- fast_hot (ff, 1.98 V, 85 C, resistors and MIM low)

The transconductor in this release is the complementary cell:
- an nfet translinear quad;
- an lvt pfet triode pair with a current-source tail, held by nfet core
  amplifiers;
- cross-coupled feed-forward capacitors.

The ladder common mode (vcm) sits 0.45 V below vdd, and the ladder's node
totals stand at the prototype's 1 : 2 : 1 with the cells' pins counted.
The first cut, with its pfet quad and vcm at 0.25 V, is in git history
(commit e6b194d).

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
| vdd, vss | supply | 1.62-1.98 V | 5.92 mA at tt, code 127 |

vcm is 10 uA through 45 kOhm of res_high_po below vdd, so it follows
both the supply and the resistor corner. At cold and high supply a clamp
in lwt_bias holds it at a level proportional to temperature (1.23 V at
ss, -20 C, 1.8 V and 1.27 V at 1.98 V), so the triode pairs' overdrive
and Gm stop following vdd there. The clamp is off at the four locked
corners. The mixer must bias its outputs from vcm.

### lwt_gm

| pin | direction | level | current |
|---|---|---|---|
| inp, inn | in | common mode on vcm | gates, and 1.3 pF MIM each to the opposite quad gate |
| outp, outn | out | common mode on vcm (the ladder node) | differential Gm (v(inp) - v(inn)), sourced into the load |
| cmsp, cmsn | in | tied to outp, outn | gates only |
| vcm | in | vdd - 0.45 V | gates only |
| itune | in | nfet diode, 0.60-0.69 V | (code + 1) x 0.1 uA into the pin |
| ibias | in | nfet diode | the triode replica's copy: 6.5 uA (tt), 3.8 (slow_cold), 4.6 (slow_hot), 9.6 (fast_hot) |
| vdd, vss | supply | 1.62-1.98 V | 687 uA at tt, code 127 (cell budget run) |

Gm is 6.8 uS at code 0 and 649 uS at code 127 (tt). It is 634, 509 and
586 uS at code 127 at slow_cold, slow_hot and fast_hot (`python3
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
| vcm | out | vdd - 0.45 V, clamped at cold above about 1.7 V, as in lwt_lpf3 | drives gates only |
| itune1..itune8 | out | 0.60-0.69 V, the cell's diode | (code + 1) x 0.1 uA (idac/4) out of each pin |
| ibias1..ibias8 | out | the cell's nfet diode | 0.58 of the triode replica's current, as in lwt_gm |
| vdd, vss | supply | 1.62-1.98 V | 304 uA at tt with lwt_dac7 at code 127, iref included (262-331 uA over the corners before the vcm clamp, which adds 7-10 uA) |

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

The README's section "Results at the four locked corners (extracted)"
gives every row's figure at tt, slow_cold, slow_hot and fast_hot, from
the clean-clone CI run of this release, with the extracted lwt_gm in all
eight places. This datasheet does not repeat those figures, so that you
find one set of them.

![response at both end codes, four corners](plots/ac_corners.png)

## The drawn transconductor

![lwt_gm layout](plots/lwt_gm_layout.png)

`layout/lwt_gm.py` draws lwt_gm with its three blocks (`make layout`,
build/layout/lwt_gm.gds; `make layout-plot` made the picture). The cell is
179.7 x 437.5 um (78,610 um2, signoff's figure for the drawing of this release). signoff's gm_cell configuration
(`signoff run signoff/gm_cell.toml`) finds zero DRC errors in the kit's
KLayout deck and in Magic's full rules, matches the layout to the schematic
in LVS, and extracted 3,614 fF of wiring capacitance from it (Magic, capacitance
only). The quad is one row of four diffusions, pair 1 at the ends and
pair 2 in the middle, A B B A in each; the triode pair is one lvt diffusion
A B B A in an nwell tied to t; the amplifiers' input pairs, the fold and
output sources and the quad cascodes are interleaved about their common
nodes; every matched diffusion ends in dummy fingers, and a tap column
stands between and beside the diffusions of every row. The ports are
labelled on met3 tracks right of the rows, with vdd and vss as 3 um rails;
the four MIM capacitors stand right of the rails. doc/notes/lwt_gm-layout.md
gives the floorplan and the failures met on the way.

The extracted cell presents 1.17 pF a side at its inputs and 0.28 pF a
side at its outputs (differential drive, the other port held, 20 MHz,
code 127, tt; `make pin-caps` of this release), devices and wiring
together; most of the input is the feed-forward MIM in series with the
gate MIM. The ladder's node MIMs are chosen with these pins counted, so
that the node totals stand at Cu, 2 Cu and Cu (3.92, 7.86 and 3.93 pF a
side at tt, code 127).

The core_loop bench opens nets inside the cell, which the flat extraction
does not have, so its rows (core_loop_pm, core_loop_pm_cm) are judged on
the cell built from its schematic blocks. The gm_ac bench holds the
extracted cell's Gm(jw) against the schematic's in closed loop instead.

## Response at tt

![ac response at tt](plots/ac_tt.png)

The plot shows the differential gain, outp - outn over the source
(500 ohm a side included), at codes 0, 16, 64 and 127. `make plots` made it
from `signoff sim signoff/filter.toml ac --corner tt --at code=0,16,64,127`
(extracted lwt_gm, this release). The peaking grows with the code, because
the core loop's bandwidth follows I_t while the feed-forward capacitors are
fixed, so the cell's phase at its own cutoff moves with the code.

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
  - The ladder holds 10.8 pF of MIM, both sides (0.45 and 4.93 pF a side on
    nodes 1 and 2, none on node 3).
  - Each cell holds 9 pF of MIM: its gate capacitors and feed-forward
    capacitors.
  - Each cell also has a 27 pF nfet gate capacitor, 3400 um2 of gate, on its
    common-mode R-C branch.
  - vcm has 3.2 pF to vdd.
  - In the drawn cell the gate capacitor and the four MIM capacitors take
    about a tenth of the cell's area.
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
