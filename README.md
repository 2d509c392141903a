# lizwidetune: a wide-tuning Gm-C channel-select filter (SKY130, 1.8 V)

lwt_lpf3 is the I channel of the channel-select filter of a wearable radio's
direct-conversion receiver: a third-order Butterworth Gm-C lowpass whose
cutoff follows a 7-bit code from 650 kHz (code 0) to 20 MHz (full code) at
every corner, in SKY130 at 1.62-1.98 V and -20 to 85 C. Its transconductor
is a triode-MOS V-I core held in a feedback loop, followed by a weak-
inversion translinear multiplier scaled by the tune current, so that Gm is
proportional to I_tune (the technique of "A Wide Tuning Range Gm-C Filter
for Multi-Mode CMOS Direct-Conversion Wireless Receivers", Lo, Hung and
Ismail, IEEE Journal of Solid-State Circuits, 2009, Sections II-III).

The transconductor is the complementary cell:
- an nfet quad;
- an lvt pfet triode pair whose tail current comes from a triode replica in
  lwt_bias;
- nfet folded-cascode core amplifiers whose currents are finger counts of
  one unit, each fold 1.2 times the whole tail (doc/notes/core-amp-fold.md);
- cross-coupled feed-forward capacitors.

The ladder's node totals stand at the prototype's 1 : 2 : 1 with the drawn
cell's pins counted (node 3 has no MIM; doc/notes/butterworth-ladder.md),
it has no lead resistors, and its common mode sits 0.45 V below vdd. The
transconductor lwt_gm is drawn (`layout/lwt_gm.py`, DRC and LVS clean),
and every filter bench simulates its extraction in all eight places; the
other blocks are schematic. The filter is judged at the four locked
corners (tt, slow_cold, slow_hot and fast_hot).

Of the locked rows that have a bench, the filter with the drawn cell meets
the cutoffs, the gain at twice the cutoff, offset, the function mask,
start-up, the common-mode and core loop margins and the model's agreement
at every corner, and misses noise (slow_cold,
slow_hot, fast_hot) and, since the ladder moved to 1 : 2 : 1, IM3 at
slow_cold (-33.5 dBc). Of the project rows, the response peaks 4.19 dB at
tt and 3.38 dB at fast_hot at full code, and at tt a 0.25 V blocker burst
leaves the filter in a 13 MHz limit cycle of the core loops until the next
burst (the overload row, doc/notes/overload-latch.md).

The Verilog-A model of lwt_gm and its bench are built; its records and the
datasheet as a user guide are not yet. What is not met or not built is
listed in `signoff/pending`. The first cut and the other candidate cells
are in git history (commit e6b194d).

## Block diagram

```
 iref 10 uA ->+----------+  vcm (vdd - 0.45 V, clamped at cold; also to the mixer)
              | lwt_bias |-----------------------------------------------+
 tune[6:0] -->| lwt_dac7 |  itune 1..8 ((code+1) x 0.1 uA), ibias 1..8   |
              +----------+  (ibias: copies of the triode replica)        |
                                       | (to each of the eight cells)
 inp/inn -500R-> Gin1 --+
                 Gin2 --+-> node 1 --> G12 --> node 2 --> G23 --> node 3 -> outp/outn
                  Gs <--+ (self)  <-- G21 <--+  <-- G32 <--+     GL (self)  PGA 1 pF
                 C1 (MIM)           C2 (MIM)          C3 (MIM, + 1 pF)

 lwt_gm (one of eight identical cells):
   lwt_vicore: two folded-cascode nfet-input amplifiers force each triode
               drain X to its input; lvt pfet triode pair M13/M14 (gates at
               vss) on a current-source tail, R-C common-mode branch
   lwt_mult:   nfet translinear quad M1-M4 (one W/L), source device M17,
               2 I_t tail, cascodes, the cell's I_t lines, gate capacitors
   lwt_cmfb:   fixed pfet source pair (0.56 I_t) and a CMFB-driven lvt pair;
               two nfet sense pairs (outp, outn against vcm), split-drain
               injection and a D2 mirror
   feed-forward MIM from each input to the opposite quad gate
```

Files: `cells/` (one block a file: lwt_lpf3, lwt_gm, lwt_vicore, lwt_mult,
lwt_cmfb, lwt_bias, lwt_dac7), `layout/` (the script that draws lwt_gm, its
device functions, and the plot of the drawing), `sizing/` (Python sizing from block runs, and
the released cell's budget file in `sizing/candidates/released`), `benches/` (plain ngspice
decks, one a row family), `measure/` (Python measurement code: -3 dB,
coherent IM3, mask, offset, settling), `tests/` (pytest; `tests/cases/`
inputs written here, `tests/faults/` planted bugs), `signoff/` (filter.toml,
gm_cell.toml for the drawn cell, the copies of the locked limits, the
pending list), `doc/` (datasheet, the
review table `doc/design_review.rst`, notes on design failures, plots).

## Results at the four locked corners (extracted)

Each figure is from the filter built with the extracted lwt_gm in all
eight places (lwt_bias, lwt_dac7 and the ladder's capacitors schematic),
from `signoff run signoff/filter.toml` in the clean-clone CI of this
release (commit 6bb76b6's tree, 38 minutes on 8 cores); in parentheses
is the previous release's extracted figure (commit 5dcf90d's tree). core_loop runs on the cell's
schematic blocks, since it opens nets inside the cell. The corners are:
- tt (1.8 V, 27 C);
- slow_cold (ss, 1.62 V, -20 C, resistors and MIM high);
- slow_hot (ss, 1.62 V, 85 C, resistors and MIM high);
- fast_hot (ff, 1.98 V, 85 C, resistors and MIM low).

A figure in bold misses its limit, and "-" marks a corner at which the row
is not judged. The rows that are not met are listed with their reasons in
`signoff/pending`.

| row | tt | slow_cold | slow_hot | fast_hot | limit | status |
|---|---|---|---|---|---|---|
| fc at code 0, kHz | 283 (283) | 255 (255) | 188 (188) | 282 (282) | <= 650 | met |
| fc at code 127, MHz | 36.4 (36.4) | 36.0 (36.0) | 25.9 (26.7) | 36.6 (36.7) | >= 20 | met |
| gain at 2 fc below dc, code 0, dB | 18.7 (18.6) | 18.4 (18.3) | 18.1 (18.0) | 18.8 (18.7) | >= 15 | met |
| gain at 2 fc below dc, code 127, dB | 40.3 (40.3) | 41.5 (41.5) | 31.4 (32.7) | 40.7 (40.6) | >= 15 | met |
| peaking, code 0 / 127, dB (project row) | 0.10 / **4.19** (0.09 / **4.16**) | 0.07 / **1.80** (0.06 / **1.78**) | 0.04 / 0 (0.03 / 0) | 0.11 / **3.38** (0.10 / **3.23**) | <= 1 | missed |
| IM3, 8 + 9 MHz, 200 mVpp each, code 127, dBc | -37.9 (-38.3) | **-33.5** (**-33.5**) | -35.2 (-35.7) | -46.0 (-47.0) | <= -35 | missed (regression) |
| noise at 2 MHz, code 127 (.noise estimate), nV/rtHz | 59.0 (59.1) | **60.3** (**60.3**) | **78.3** (**78.4**) | **64.6** (**65.0**) | <= 60 | missed |
| offset sigma, 30 samples, code 0 / 127, mV | 3.91 / 3.30 (4.11 / 3.45) | - | - | - | <= 5 | met |
| supply current, code 127, mA | 5.92 (5.92) | - | - | - | <= 6 | met |
| function mask margin, typical corner, dB | 0.49 (0.49) | - | - | - | >= 0 | met |
| function mask margin, every corner, dB | 0.49 (0.49) | 0.77 (0.77) | 0.79 (0.80) | 0.49 (0.50) | >= 0 | met |
| start-up settling, code 0 / 127, us | 9.5 / 2.1 (7.2 / 2.1) | 13.4 / 2.6 (11.4 / 2.6) | 5.6 / 2.6 (6.2 / 2.6) | 4.9 / 2.0 (4.4 / 2.0) | <= 20 | met |
| start-up at code 127, 30 mismatch samples, tt, us (project row) | 2.04-2.16 (2.04-2.18) | - | - | - | <= 20 | met |
| overload residue 2-3 us after a burst, code 127, mV (project row) | **807** (**790**) | 0.00007 | 0.0001 | 0.0003 | <= 1 | missed |
| overload residue, 10 mismatch samples, tt, mV (project row) | **7 of 10 over**, worst 830 (6 of 10, 808) | - | - | - | <= 1 | missed |
| common-mode loop margin, worst node and code, deg | 52.5 | 52.5 | 53.0 | 51.9 | >= 45 | met |
| core loop margin, both loops, worst code, deg (schematic blocks) | 52.3 (52.3) | 50.2 (50.2) | 45.6 (45.6) | 53.9 (53.9) | >= 45 | met |
| core loop margin, common mode, worst code, deg (project row, schematic blocks) | 52.3 (52.3) | 50.2 (50.2) | 45.6 (45.6) | 55.1 (55.1) | >= 45 | met |
| extracted Gm phase at 20 MHz less the schematic's, code 127, deg (project row) | -0.74 (-0.74) | -0.33 (-0.33) | -0.88 (-0.88) | -0.64 (-0.64) | -5 to 5 | met |
| extracted Gm peaking less the schematic's, code 127, dB (project row) | 0.35 (0.35) | 0.75 (0.75) | 0.74 (0.74) | 0.36 (0.36) | <= 2 | met |
| DAC step from code 63 to 64 less one LSB (project row), LSB | -1.7e-4 | -5.1e-5 | -9.8e-6 | 1.8e-4 | -0.5 to 0.5 | met |
| model's cutoff against the transistors, worst end code, % (model) | 1.28 (1.33) | 3.33 (3.35) | 2.10 (1.88) | 1.36 (1.48) | <= 5 | met |

The common-mode loop row has no figure of the previous release in
parentheses: its cm_loop bench then took the loop gain by a single
injection, which read the margin high (review row N9); by the double
injection of this release the previous release's cell reads 45.6, 46.4,
45.4 and 44.8 deg at tt, slow_cold, slow_hot and fast_hot (node 1, code
0; doc/notes/cm-loop-code0.md), a miss at fast_hot. The stretch rows are printed and do not fail a run: fc at code
127 is at least 25 MHz at every corner (25.9 MHz at slow_hot), and IM3
misses -45 dBc except at fast_hot.

![response at both end codes, four corners](doc/plots/ac_corners.png)

Other figures from the same run:
- The dc gain is -0.50 dB (code 0) and -0.31 dB (code 127) at tt.
- The extracted cell's Gm, outputs held, lags 9.1, 5.7, 4.6 and 9.0 deg
  at 20 MHz at tt, slow_cold, slow_hot and fast_hot (gm_ac, code 127).
- The common-mode loop's margins at nodes 1, 2 and 3 are 52.5 / 65.2 /
  56.7 deg at code 0 and 58.2 / 58.0 / 56.0 deg at code 127 at tt. The
  least at each corner is node 1's at code 0, except at slow_cold, where
  it is node 3's at code 127.
- The offset bench still takes its operating point from a 50 us
  transient, and signoff notes ngspice's transient fallback for it; every
  other bench found its operating point by gmin stepping.

## Benches

Each bench in `benches/` is a plain ngspice deck. signoff runs it with the
corner's models, `{vdd}` and `.param code` (127 unless a row sets another
code), and judges the figures that the deck and its post line in
`signoff/filter.toml` print as `name = number`. The whole-filter benches
drive lwt_lpf3 as the mixer does, from one source per side on the vcm pin
through 500 ohm, and load each output with the PGA's 1 pF. iref is 10 uA
from the vdd rail, and the code pins are driven from vdd or 0 V through
1 kOhm.

| Bench | What it runs | Figure | Unit | Meaning |
|---|---|---|---|---|
| ac | whole filter, AC from 10 kHz to 1 GHz, 1 V differential | dc_gain_db | dB | gain of outp - outn at 10 kHz (measure.ac) |
| | | fc_hz | Hz | -3 dB cutoff against dc_gain_db |
| | | atten_2fc_db | dB | dc_gain_db less the gain at 2 fc |
| | | peak_db | dB | highest gain less dc_gain_db |
| im3 | whole filter, two tones at 8 and 9 MHz of 200 mVpp differential each, transient with a coherent 1 us window after 0.5 us | im3_dbc | dBc | larger IM3 product (7 or 10 MHz) against the weaker fundamental (measure.im3) |
| | | fund1_dbv, fund2_dbv | dBV | output tones, peak |
| noise | whole filter, .noise at 2 MHz | vn_2mhz_nv | nV/rtHz | density at 2.000 MHz referred to the differential input at the sources, the two 500 ohm resistors included (4.07 nV/rtHz at 27 C) |
| offset | whole filter, zero input, one mismatch sample a run; the operating point by a 50 us transient from rest, or where that is not held, by Newton and gmin search ahead of the same transient; a 200 ns hold, and a 10 Hz ac run | vod | V | outp - outn at zero input |
| | | gain | V/V | differential gain at 10 Hz (real part), small signal about the held operating point |
| | | op_converged | 0 or 1 | 1 when the operating point draws 0.1-20 mA, holds the output common mode within 50 mV of vcm, and drifts by less than 0.05 mV (differential) and 1 mV (common mode) in a 200 ns transient |
| | | vos_mv | mV | vod/gain (measure.offset) |
| | | vod0, vocm, cm_err_mv, idd_op_ma, dvod_mv, dvcm_mv, gain_im | V, V, mV, mA, mV, mV, V/V | inputs of the op_converged checks; the imaginary part of the gain |
| startup | whole filter, 25 us transient from all nodes at 0 V, vdd and code pins ramped in 1 us, iref on from t = 0, zero input | settle_us | us | from vdd at 90 % until both outputs stay within 10 mV of their values at 25 us (measure.settle); the whole run after the 90 % point (24.1 us) if an output ends more than 50 mV from vcm |
| | | idd_ma | mA | supply current with iref, mean over the last 1 us, printed only if both outputs end within 50 mV of vcm |
| | | out_cm_err_mv | mV | output common mode less vcm at 25 us, magnitude |
| | | vcm_v | V | vcm pin at 25 us |
| function | whole filter from power-up as in startup, three tones at 1, 10 and 150 MHz of 50 mVpp differential each, coherent 1 us window after 3 us | g1_db, g10_db, g150_db | dB | gain at each tone from the source voltages, ahead of the 500 ohm (measure.mask) |
| | | mask_db | dB | min(1 - abs(g10 - g1), g1 - g150 - 20) |
| overload | whole filter at its operating point, three bursts of 1 us (5 MHz at 0.25 and 0.45 V peak a side, then 60 MHz at 0.45 V), each followed by 3.1 us of rest; 0.45 V swings each source to about vdd (vcm sits 0.41 V below vdd at fast_hot, 0.53 V at slow_hot) | residue_mv | mV | largest departure of outp - outn from its rest level 2-3 us after a burst ends, worst of the three bursts (measure.overload) |
| | | residue1_mv, residue2_mv, residue3_mv | mV | the same for each burst, in order |
| | | worst_burst, bursts | - | the burst that gives residue_mv (from 1), and the number of bursts found |
| | | rest_pp_mv | mV | peak-to-peak of outp - outn over the 0.5 us before the first burst, from which the rest level is taken |
| | | out_cm_err_mv | mV | output common mode less vcm at the end of the run, magnitude |
| dac | lwt_bias and lwt_dac7 into models of the eight itune lines (lwt_mult, lwt_vicore, lwt_cmfb) and eight ibias lines (lwt_vicore): operating point, 4 us start-up, compliance sweep, code sweep | itune_ua, ibias_ua | uA | cell 1's itune and ibias currents |
| | | itune_err_pct | % | itune_ua against (code + 1) x 0.1 uA |
| | | itune_spread_pct, ibias_spread_pct | % | (max - min)/mean over the eight cells |
| | | itune_pin_v | V | cell 1's itune pin level |
| | | vcm_v | V | common-mode reference |
| | | idac_ua, idac_v | uA, V | DAC current and its pin level |
| | | idd_bias_ua | uA | current from vdd (iref, the blocks and their outputs); the loads have supplies of their own |
| | | settle_bias_us | us | from vdd at 90 % until all 16 pin currents stay within 1 % of their operating-point values; 1000 if never within the run |
| | | settle_src_us | us | the same for the 16 output devices inside lwt_bias; at code 0 the pin ammeters carry charge currents of about 1 %, and this figure is free of them |
| | | settle_cell_us | us | the same for the 16 load legs |
| | | itune_0v3_pct, itune_1v0_pct | % | cell 1's itune current with its pin at 0.3 V and 1.0 V, against its value at the diode's own level |
| | | idac_ua_c0, idac_ua_c1, idac_ua_c63, idac_ua_c64, idac_ua_c127 | uA | DAC current at each code |
| | | dnl_63_64_lsb | LSB | step from code 63 to 64 against (I(127) - I(0))/127, less one |
| | | t90, it1_0, it1_lo, it1_hi | s, A | intermediate measures |
| core_loop | (schematic: it breaks nets inside the cell, which the flat extraction lacks) one lwt_gm built from its blocks on node 1 (its MIM, three more cells' outputs, two cells' inputs), both core loops broken at the amplifier outputs, loop gain by double injection, differential and common mode; then Gm with the outputs held at vcm | pm_deg | deg | smaller phase margin of the two modes |
| | | pm_dm_deg, pm_cm_deg | deg | differential and common-mode margins |
| | | ugf_hz, ugf_cm_hz | Hz | their unity-gain frequencies |
| | | phase_err_deg | deg | lag of Gm at 20 MHz against its phase at 100 kHz, of the cell without its two feed-forward capacitors (the core's own lag; gm_ac gives the whole cell's) |
| | | tail_vds_v | V | V_DS of the quad's 2 I_t tail (an nfet) |
| | | amp_out_v | V | core amplifier output, the quad's gate level |
| gm_ac | one lwt_gm (the extracted cell) beside the same cell built from its block files (schematic), each with its own lwt_bias and lwt_dac7, outputs and sense inputs held at vcm, AC from 100 kHz to 200 MHz | phase_ext_deg, phase_sch_deg | deg | phase of each copy's Gm at 20 MHz less its phase at 100 kHz |
| | | dphase_deg | deg | phase_ext_deg less phase_sch_deg (row gm_ac_phase, code 127) |
| | | peak_ext_db, peak_sch_db | dB | highest abs(Gm) up to 200 MHz less its value at 100 kHz |
| | | dpeak_db | dB | peak_ext_db less peak_sch_db (row gm_ac_peak, code 127) |
| | | dgm_pct | % | abs(Gm) of the extracted copy against the schematic's at 100 kHz |
| cm_loop | each ladder node with its cells, the CMFB sense inputs of the node's cells broken together in common mode, loop gain by double injection (a voltage run and a current run) | pm_deg | deg | smallest of the three margins |
| | | pm1_deg, pm2_deg, pm3_deg | deg | margin at nodes 1, 2 and 3 |
| | | ugf1_hz, ugf2_hz, ugf3_hz | Hz | unity-gain frequency at each node |
| model | command bench (benches/model.py) on the extracted lwt_gm with schematic lwt_bias and lwt_dac7: one cell held as in gm_ac at nine codes (operating point, dc sweep of the differential input to +-0.3 V) and at codes 0, 15, 63 and 127 (ac of Gm, of the output and of the common mode), the fit (model/fit.py), OpenVAF, then the ladder with eight model cells and the ladder with eight extracted cells, each in ac at codes 0 and 127 | fc_err_pct | % | larger of the two codes' abs(fc of the model filter / fc of the transistor filter - 1) (row model_fc) |
| | | fc_model_code_C_hz, fc_transistor_code_C_hz, fc_err_code_C_pct | Hz, Hz, % | each code's cutoffs and error |
| | | fit_tune_pin_resid_mv, fit_gm_law_resid_pct, fit_a3_resid, fit_gm_jw_resid_code_C | mV, %, 1/V^2, - | largest residuals of the fits: tune-pin law, Gm against code, a3/a1 against code, and Gm(jw) against its fitted rational (relative to its dc value) |

Three records run outside CI. `make model-sweep` runs the model bench at
each locked corner and then the model filter at every code from 0 to 127
beside the transistor filter at codes 0, 15, 63 and 127 (fc, 2 fc
attenuation and peaking), and at tt the model filter's IM3 at 12.5, 25,
50 and 100 mV a side (build/model-sweep/sweep.csv, failed points listed
and the command then fails). `make code-sweep` runs the ac bench at tt at
codes 0, 1, 3, 7, 15, 31, 63, 64 and 127, prints fc_hz, atten_2fc_db,
peak_db and dc_gain_db at each code, and fails unless fc rises at every
step. `make crossings` runs ac, core_loop and cm_loop at both end codes and
noise at full code at the 16 crossings of ss or ff, 1.62 or 1.98 V, -20 or
85 C, and passives high or low, in plain ngspice with the kit's corner
models. It writes build/crossings/table.md, with "failed" where a run or a
figure failed, and then exits non-zero. `python3 benches/crossings.py
--case ss,1.62,85,high` runs one crossing.

## The Verilog-A model

model/lwt_gm.va has lwt_gm's ports and is compiled by OpenVAF. It reads
the tune current from the itune pin's voltage (the pin's own law, V
quadratic in ln I_t, inverted) and gives:
- Gm = I_t (g0 + g1 L + g2 L^2), L = ln(I_t / 1 uA), the bend away from
  the linear law at the top codes included;
- a cubic term a3/a1 (quadratic in L) on the differential input;
- Gm(jw)/Gm as a third-order rational on three internal nodes, fitted at
  codes 0, 15, 63 and 127 and interpolated in L;
- output conductance and capacitance, input capacitance, and a
  common-mode path to vcm with one pole, standing for the CMFB.
Every parameter comes from the model bench's block runs at the same
corner, and the bench prints each fit's residual. The parameter defaults
in model/lwt_gm.va are placeholders, not a fit: with them the model
misses the model row, and their Gm(jw) denominator has poles in the right
half-plane. Take every parameter from the model bench at the corner that
you simulate. The model carries the
cell's small-signal response; its static cubic does not carry the cell's
IM3 at 8-9 MHz, which comes from the core loop and the feed-forward
capacitors (doc/notes/butterworth-ladder.md).

## Commands

    make sim      # the main job: lwt_gm drawn, then the filter's AC response (both end codes) and function at tt
    make test     # the tests: pytest, the drawn cell, signoff run on the filter and on the drawn cell, the pending list

`make layout` draws lwt_gm into build/layout/lwt_gm.gds (never
committed). `make sim` and `make signoff` run it first, because every
filter bench simulates the extracted cell. `make layout-plot` remakes
doc/plots/lwt_gm_layout.png from it. `make pin-caps` extracts the drawn
cell, measures its input and output pins at the four corners and chooses
the ladder's node MIMs for totals of Cu, 2 Cu and Cu; it prints the pole
pair's Q and the real pole from those capacitors with ideal cells
(sizing/ladder_prototype.py; `--ac FOLDER` adds a fit of a signoff ac
run's response). `make sizing` runs it and the DAC and mirror sizing
(sizing/dac_bias.py). `make plots` remakes the datasheet's curves, the
corner plot from the last `signoff run signoff/filter.toml`.

`make cell-budget` runs one released cell (`sizing/candidates/released`,
which points at `cells/`) at the four locked corners with ideal bias
currents (sizing/cell_budget.py). Besides noise, IM3, Gm, the lag at each
corner's full-code cutoff, the core-loop margins and offset, it prints
each core amplifier's fold margin at both end codes. The first cut's
sizing scripts and the candidate cells that were not chosen are in git
history only, last in commit e6b194d. `make model-sweep`, `make
code-sweep` and `make crossings` are the records described under Benches.
`make model` compiles model/lwt_gm.va with OpenVAF (build/model) and runs
the model bench at tt.

## Tools

The project needs ngspice 45, Python 3 with numpy and pytest (matplotlib for
`make plots` only), a Python with the klayout module as `$PYTHON_EXE` (for
the layout script and its plot), Magic, Netgen and KLayout (which signoff
runs for DRC, LVS and extraction), the SKY130 kit under `$PDK_ROOT/sky130A`,
OpenVAF (for model/lwt_gm.va), and `signoff`,
the project's sign-off tool (`signoff help`). signoff judges the benches'
figures against the locked rows at every corner; a run ends in SIGNOFF PASS,
OPEN, PARTIAL or FAIL, and only a last line of SIGNOFF PASS is signed off.
This release ends in SIGNOFF OPEN: what fails is on `signoff/pending`.
