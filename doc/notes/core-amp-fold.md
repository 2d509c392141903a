# The core amplifiers' fold and their nfet cascode gate

Each side of lwt_vicore is a folded-cascode amplifier (lwt_vicore_amp): an
nfet input pair on a tail, a pfet fold source on each drain, pfet cascodes,
and an nfet cascode mirror whose diode side carries the X input's half.
This note records two faults of the released amplifier (review findings B3
and B4) and the bias that replaced it.

## Failure

In the released cell the whole tail carried more current than either
fold. A large input that steers the whole tail into one side then leaves
that side's cascode with no current, its fold node collapses, and the cell
recovers late; the review links this to a second operating point and to
the 17.5-23 MHz limit cycle of the filter after an overload. The nfet
cascode gate vcn was a fixed diode fed from vpb, while the mirror's current
follows the code, so the mirror devices XP ran out of V_DS at full code.

The figures below come from one lwt_gm fed by lwt_bias and lwt_dac7 (code
pins on the rails, inputs and outputs held at vcm through a unity buffer,
as the two-port of sizing/ladder_corners.py builds it), by an ngspice
operating point with each corner's models, on the schematic. The ratio is
one side's fold source current against the whole tail, and the margin is
V_DS less V_DS(sat) of XP1.

| corner | fold / tail, code 0 | fold / tail, code 127 | XP1 margin, code 0 | XP1 margin, code 127 |
|---|---|---|---|---|
| tt | 0.74 | 0.74 | 133 mV | 36 mV |
| slow_cold | 0.62 | 0.69 | 137 mV | 15 mV |
| slow_hot | 0.72 | 0.74 | 132 mV | 2 mV |
| fast_hot | 0.85 | 0.79 | 135 mV | 48 mV |

## Cause

The tail and the folds were copies of different lines at different
geometries: the tail 2.67 times the itune diode plus 2 times the ibias
diode at another length (it came out 2.9 times), the folds 2 times the
pfet line vbp plus 3 times vpb at another length (2.2 times). Their sum
followed no one ratio, and by W/L alone the fold came out short. A copy
from a plain pfet diode also sits at 1 V of V_SD against the folds'
0.3-0.6 V, which took a further 5-12 % off the folds over the corners in
the first attempt below.

## Fix

Every amplifier current is now a count of fingers of one unit device XR
(pfet, 2/2 um here, 3/3 um since doc/notes/offset-code0.md), which
carries I_u = 0.21 I_t + 0.19 ibias (tt) from two nfet sinks on the itune
and ibias diodes:

| device | fingers of XR | current |
|---|---|---|
| fold source XS1, XS2 (each) | 12 | 12 I_u |
| tail XT, through the tail line XRT into XDN | 10 | 10 I_u |
| pfet cascode XN, mirror XP/XQ (each side, balanced) | | 7 I_u |
| vcn stack XB7 | 1 | I_u |

XR, XRT and each fold finger have a cascode on vcp at the fold cascodes'
density, so every pfet copy sits at the folds' own V_SD, and the tail is
ten fingers of its own diode at L = 2. The fold therefore carries 1.2 times
the whole tail at every code and corner by geometry, whatever the sinks'
accuracy.

vcn is now built like vcp: an nfet stack fed by one finger of XR, with
XB8B at the mirror cascodes' density and XB8A (W/L a thirtieth of XB8B) in
triode below it. The mirror's V_DS is the drop of XB8A, and it follows the
mirror current over the code.

The extra fold current is paid for by a smaller tail: 39 uA at code 127,
tt, against 53 uA (13 uA against 19 uA at code 0). The I_t share is the
larger one because it does not fall at slow_cold, where ibias is 3.8 uA
and the noise row is tightest; the ibias share holds the core's
common-mode loop at code 0. The R-C branch on the triode tail went from
1.0 kOhm to 1.25 kOhm for the same loop at code 0 (44.4 deg at slow_hot
with 1.0 kOhm; 2.0 kOhm left 36.3 deg at full code, slow_cold).

The folded cascode's mirror now carries 0.7 times the tail instead of
0.24, and its noise costs the noise row. The mirror went to W/L 1 at L = 4
(at 4/1 and twice its former current the filter read 67.9 nV/rtHz at tt,
schematic), the input pair to 72 um2 (96 um2 cost the core loop 4 deg at
slow_hot), and the fold sources to W/L 1 a finger.

The same operating point on the new cell:

| corner | fold / tail, code 0 | fold / tail, code 127 | XP1 margin, code 0 | XP1 margin, code 127 |
|---|---|---|---|---|
| tt | 1.19 | 1.20 | 126 mV | 243 mV |
| slow_cold | 1.21 | 1.21 | 90 mV | 213 mV |
| slow_hot | 1.20 | 1.20 | 120 mV | 155 mV |
| fast_hot | 1.18 | 1.19 | 169 mV | 272 mV |

XQ1 has 0.31-0.53 V of V_DS against a V_DS(sat) of 0.06-0.18 V. The stack
of fold V_SD, pfet cascode and the mirror's V_GS fills the 1.62 V supply at
full code: XS1 at slow_cold (V_SD 0.265 V against V_DS(sat) 0.260 V) and
the diode-side cascode XN1 at slow_hot (0.203 V against 0.195 V) are just
in saturation.

A first version took vcp's sinks from the tail line vtn. The cell then
stayed off at power-up: vcp high turns off the cascodes of XR and XRT,
which starves vtn. vcp's sinks copy itune and ibias.

## Filter figures

The filter with the extracted cell in all eight places (`signoff sim
signoff/filter.toml noise im3 startup core_loop ac function cm_loop gm_ac
--corner tt,slow_cold,slow_hot,fast_hot`; core_loop runs on the schematic
blocks), with the released cell's figures in parentheses:

| row | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| core loop margin, worst of both modes and codes, deg | 52.1 (55.4) | 48.1 (46.4) | 47.2 (48.3) | 50.7 (58.2) |
| core loop margin, common mode, worst code, deg | 53.6 (57.8) | 48.1 (51.1) | 47.7 (53.5) | 56.1 (59.6) |
| common-mode loop margin, deg | 52.3 (52.9) | 52.9 (53.7) | 52.3 (53.7) | 55.2 (55.9) |
| IM3, dBc | -36.6 (-42.1) | -36.6 (-35.6) | -37.7 (-39.2) | -48.5 (-50.4) |
| noise at 2 MHz, nV/rtHz | 59.5 (59.8) | 60.7 (59.7) | 78.9 (78.0) | 65.7 (67.0) |
| start-up settling, code 0 / 127, us | 8.6 / 1.7 (11.2 / 2.3) | 12.7 / 2.4 (16.0 / 3.1) | 6.8 / 2.3 (9.9 / 2.9) | 5.1 / 1.6 (7.0 / 2.0) |
| supply current, code 127, mA | 5.91 (5.84) | 4.65 | 5.18 | 7.31 |
| fc at code 127, MHz | 35.3 (36.7) | 36.2 (42.8) | 20.7 (17.4) | 35.2 (34.6) |
| gain at 2 fc below dc, code 127, dB | 40.2 (37.6) | 43.1 (50.6) | 19.9 (7.7) | 39.7 (30.9) |
| peaking, code 127, dB | 9.1 (3.9) | 3.8 (2.0) | 0 (0) | 7.1 (3.8) |
| function mask margin, dB | 0.41 (0.34) | -0.04 (0.07) | -0.46 (-0.42) | 0.59 (0.53) |
| extracted Gm phase less the schematic's, deg | -0.25 (0.16) | 0.43 (1.38) | 0.22 (1.54) | -0.27 (-0.02) |

The core amplifiers are slower than before (the core's own lag at 20 MHz
is 20-27 deg against 17-19), so the cell lags more at the full-code
cutoff. That moves the ladder as the review's finding B1 describes: the
slow_hot cutoff and its attenuation at twice the cutoff now meet their
rows, while the peaking at tt and fast_hot roughly doubles and the mask at
slow_cold drops below 0 dB by 0.04 dB. The noise at slow_cold rose 1 nV/rtHz
over its 60 nV/rtHz limit: the mirror's share of the noise (0.7 times the
tail) is what the larger fold costs, and the supply row leaves no current
to pay for it. `signoff run signoff/gm_cell.toml` ends in SIGNOFF PASS
(DRC, LVS, extraction, cm_loop_pm 52.3 deg at its worst corner, the
planted LVS fault caught).

## Operating point by Newton alone

Newton alone was tried on scratch copies of run decks with `.option
gminsteps=0 srcsteps=0` added (ngspice run by hand, tt):

| deck | released cell | this cell |
|---|---|---|
| one lwt_gm with lwt_bias and lwt_dac7 (the operating-point deck above), code 0 and code 127 | transient fallback ("Transient op started"), then held | the same |
| whole filter, ac bench, code 0 (extracted cell) | not run | transient fallback, which failed ("timestep too small"), so no ac result |
| whole filter, ac bench, code 127 (extracted cell) | not run | transient fallback still running after 10 minutes, stopped |

So the code-following vcn does not make Newton converge on one cell or on
the filter. The benches still find their operating points by gmin stepping
(the ac bench: dynamic gmin stepping fails, true gmin stepping completes).

### Where Newton stalls in the bias

The bias block alone (lwt_bias with its ports on ideal sources, tt, plain
ngspice with `.option gminsteps=0 srcsteps=0`) was cut down section by
section. Newton converges on the nfet reference, its copy and the vbp diode
together, and on the triode replica with vbp from an ideal source. It stops
converging as soon as the 10 uA pfet mirror into rg (XMPG1, XMPG2 and its
lvt cascode XMPGC) loads the resistor chain. The smallest deck that fails
is the vbp diode stack fed by an ideal 10 uA sink, with one copy of the
stack (two 36/3 units and a 40/1 lvt cascode, gate on vbp) into a 32 kOhm
resistor:

| variant of that deck | Newton from rest |
|---|---|
| as described | fails, also with 100,000 iterations |
| cascode 10, 20, 40 or 80 um wide, L 0.8-1.2 um, nf 1-4 | fails |
| cascode as pfet_01v8 (not lvt), which leaves the unit in triode | converges |
| an nfet diode in place of the resistor | converges |
| rg held by a source | converges |
| a node set at the solution | converges (rg 0.3200276 V) |
| dynamic gmin stepping | converges (rg 0.3200276 V) |
| ngspice's transient fallback | ends at rg 0.3189157 V, 1.1 mV off |

So Newton from ngspice's zero start cycles on an ordinary cascoded source
that drives a resistor, and gmin stepping lands on the exact solution. That
is a property of the start, not of a second state of the circuit, and the
same pattern (a cascoded source into a resistor or a capacitor-coupled
node) is found in the cells. The benches keep gmin stepping. Note that the
transient fallback does not end on the exact operating point, so a figure
taken at it must come from an analysis that holds there (the offset bench's
200 ns hold check and its 10 Hz ac gain).
