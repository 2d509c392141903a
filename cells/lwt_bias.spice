* lwt_bias: bias mirrors of the filter: the DAC's unit current, the fan-out
* of the DAC current to the eight Gm cells, their fixed 5 uA biases, and vcm.
*
* Ports
*   iref       current INTO the pin: the 10 uA reference, pushed in from a
*              higher node (the pin sits at an nfet V_GS, 0.70-0.77 V)
*   iunit      this block SOURCES 20 uA (4 units of vbp) into lwt_dac7's
*              iunit, the reference of its 50 units of 0.4 uA; the pin is
*              the DAC's unit gate line (0.73-0.81 V)
*   idac       this block takes the DAC's sink current, (code+1) x 0.4 uA,
*              from this pin through a pfet diode of 4 units; the pin sits
*              at vdd - V_SG: 0.46 V at 1.62 V, -20 C, full code, up to 1.3 V
*   vcm        output, 0.255 V common-mode reference (typical); drives gates
*              and the bench's source bias only, no dc load
*   itune1..8  each SOURCES idac/4 = (code+1) x 0.1 uA into one lwt_gm's
*              itune diode (pin from 0.3 V to 1.0 V)
*   ibias1..8  each SOURCES 5 uA (iref/2) into one lwt_gm's ibias diode
*   vdd vss    supply
*
* Every mirror is a low-voltage cascode mirror whose cascode gate is tied to
* the mirror gate. The cascode is a wide, short lvt device in weak
* inversion, so the mirror device keeps V_DS = V_GS(mirror) - V_GS(cascode)
* in its diode and in every output alike, at any current: that holds over
* the DAC's 128:1 range (both V_GS move by about n U_T ln 128), and needs no
* bias branch, since everything follows iref.
* Start-up: every pfet gate line starts at V_SG = 0 (its gates ride up with
* vdd) and gets its V_SG only from the charge its nfet side pulls out. At
* code 0 the idac line (1.8 pF, 0.8 V) would wait 3-4 us for the DAC's
* 0.4 uA, and the DAC's 16 pF gate line needs its 20 uA for 0.6 us; the
* start-up section holds idac down and kicks iunit up until the DAC's
* gate line is near its level, then lets go (docs/notes/bias-startup.md).
* Matched mirror devices are pfet_01v8 / nfet_01v8 (the lvt devices'
* Vt mismatch is 1.6-1.9 times larger); wells and bodies are on the rails.
* Sizes and the figures quoted as [sizing: ...] come from sizing/dac_bias.py.

.subckt lwt_bias iref iunit idac vcm itune1 itune2 itune3 itune4 itune5 itune6 itune7 itune8
+ ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 vdd vss

* ---- nfet reference: iref (10 uA) into 5 units of 2 uA ---------------------
* nfet unit W=4 L=10 at 2 uA: IC 4-5.4, gm/Id at most 10.3 /V; 40 um2
* gives sigma(dVt) 0.53 mV, sigma(I) 0.55% per unit [sizing: nfet unit].
XMNR1 nr iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR2 nr iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR3 nr iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR4 nr iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR5 nr iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode: lvt, W/L 32 per unit (weak inversion), gate on iref: the units
* keep V_DS 0.23-0.28 V [sizing: nfet unit].
XMNRC iref iref nr vss sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* nfet copy, 10 uA (5 units), into the pfet reference diode (vbp). Its
* drain is at vdd - V_SG(pfet unit), 0.41 V at 1.62 V cold, where it needs
* 0.27 V [sizing: headroom].
XMNP1 np iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP2 np iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP3 np iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP4 np iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP5 np iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNPC vbp iref np vss sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* ---- pfet reference diode (vbp): 10 uA in 2 units of 5 uA ------------------
* pfet unit W=36 L=3 at 5 uA (0.42 uA per square, IC 0.7-1.5): gm/Id at
* most 15.6 /V; 108 um2 gives sigma(dVt) 0.56 mV, sigma(I) 0.88% per unit.
* V_SG is 1.21 V at 1.62 V cold, which leaves the nfet copy its 0.27 V
* [sizing: pfet unit]. lvt cascode W/L 20 per unit, gate on vbp: V_SD(unit)
* 0.42-0.56 V.
XMPR1 pr vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPR2 pr vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPRC vbp vbp pr vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ---- ibias1..8: 5 uA each, one pfet unit and its cascode -------------------
XMPB1 pb1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPBC1 ibias1 vbp pb1 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPB2 pb2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPBC2 ibias2 vbp pb2 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPB3 pb3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPBC3 ibias3 vbp pb3 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPB4 pb4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPBC4 ibias4 vbp pb4 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPB5 pb5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPBC5 ibias5 vbp pb5 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPB6 pb6 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPBC6 ibias6 vbp pb6 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPB7 pb7 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPBC7 ibias7 vbp pb7 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPB8 pb8 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPBC8 ibias8 vbp pb8 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- vcm: 10 uA (2 units) into a high-po resistor, MIM-decoupled ---------
XMPV1 pv vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPV2 pv vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPVC vcm vbp pv vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* res_high_po w=1.41, four segments in series (a serpentine): 25.5 kOhm at
* 27 C, so vcm is 0.255 V typical. The sheet's corners (+13.8%, -14.8%)
* and its +0.51e-3/K TC give 0.282 V at slow_cold and 0.227 V at fast_hot,
* inside 0.22-0.29 V, with l chosen to centre both [sizing: vcm].
XRV1 vcm rv1 vss sky130_fd_pr__res_high_po w=1.41 l=26.5
XRV2 rv1 rv2 vss sky130_fd_pr__res_high_po w=1.41 l=26.5
XRV3 rv2 rv3 vss sky130_fd_pr__res_high_po w=1.41 l=26.5
XRV4 rv3 vss vss sky130_fd_pr__res_high_po w=1.41 l=26.5
* MIM 40 x 40 um, about 3.2 pF: with 25.5 kOhm a pole near 2 MHz.
XCV vcm vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* ---- iunit: 20 uA, four pfet units of vbp and their cascode ---------------
* 20 uA feeds the DAC's 50-unit reference: its 16 pF gate line then charges
* in 0.6-0.7 us with tau 93-104 ns [sizing: dac line], where the first
* cut's 0.2 uA needed about 80 us. Units of vbp (the ibias unit, 0.88% each)
* need no extra diode line; the common full-scale sigma (nfet 5:5, pfet 2:4,
* DAC 50:128) is 0.85% [sizing: iunit]. The pin tops out at 1.12 V at
* slow_cold against the DAC's 0.81 V.
XMPI1 pi vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPI2 pi vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPI3 pi vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPI4 pi vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPIC iunit vbp pi vdd sky130_fd_pr__pfet_01v8_lvt W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* ---- idac fan-out: pfet diode of 4 units, eight outputs of 1 unit ----------
* pfet unit W=50 L=1 (W/L 50): 12.8 uA at full code is near weak inversion
* (IC 0.75-1.3), so the diode's V_SG is 1.16 V at 1.62 V cold and idac
* keeps 0.46 V for the DAC's cascoded outputs (they need 0.30 V)
* [sizing: itune unit, headroom]. The unit's area is set by the idac line
* at code 0: (4 + 8) gates and cascodes, about 1.8 pF, settle on the 4-unit
* diode's gm at 0.4 uA with tau 217-225 ns (1%: about 1 us); W=100 L=2
* would take 3.4 us, W=25 L=0.5 would give 3.4% per cell
* [sizing: idac line]. 50 um2 gives sigma(dVt) 0.83 mV, sigma(I) 1.43% per
* cell at full code and 1.72% at code 0, random between cells (a ladder
* element error, not an offset) [sizing: itune unit]. The diode is 4 units,
* not 2, for the same line: its gm doubles for a fifth more gate.
* lvt cascode W=12.5 L=0.5 per unit (W/L 25), gate on idac: V_SD(unit)
* 0.39-0.52 V at both end codes, and the pin reaches 1.13 V at 1.62 V cold
* [sizing: itune cascode]; its 6 um2 keeps the cascodes' share of the line
* small (the first cut's W=50 L=1 cascodes were a fifth of it).
XMPT1 pt idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPT2 pt idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPT3 pt idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPT4 pt idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPTC idac idac pt vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMT1 pt1 idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTC1 itune1 idac pt1 vdd sky130_fd_pr__pfet_01v8_lvt W=12.5 L=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMT2 pt2 idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTC2 itune2 idac pt2 vdd sky130_fd_pr__pfet_01v8_lvt W=12.5 L=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMT3 pt3 idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTC3 itune3 idac pt3 vdd sky130_fd_pr__pfet_01v8_lvt W=12.5 L=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMT4 pt4 idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTC4 itune4 idac pt4 vdd sky130_fd_pr__pfet_01v8_lvt W=12.5 L=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMT5 pt5 idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTC5 itune5 idac pt5 vdd sky130_fd_pr__pfet_01v8_lvt W=12.5 L=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMT6 pt6 idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTC6 itune6 idac pt6 vdd sky130_fd_pr__pfet_01v8_lvt W=12.5 L=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMT7 pt7 idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTC7 itune7 idac pt7 vdd sky130_fd_pr__pfet_01v8_lvt W=12.5 L=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMT8 pt8 idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTC8 itune8 idac pt8 vdd sky130_fd_pr__pfet_01v8_lvt W=12.5 L=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58

* ---- start-up: hold idac down and kick iunit up until the DAC is ready ----
* k is high ("not ready") until the DAC's gate line (iunit) is near its
* level. The pull-up is three long pfets in series with their gates at vss,
* on from the first few hundred mV of vdd and 0.14-0.37 uA after; the
* detector is 5 DAC units (W=5 L=14) on iunit, so k falls when the DAC's
* line reaches 7-26% of a unit's current, and at the final level the
* detector holds k below 0.1 V with a 3.9-15x margin over the pull-up
* [sizing: start-up]. Static cost: the pull-up's 0.4 uA at most.
XMKP0 kp1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKP1 kp2 vss kp1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKP2 k vss kp2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKD k iunit vss vss sky130_fd_pr__nfet_01v8 W=5 L=14 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Hold-down: while k is high, a 14.5 uA sink (nfet W/L 3.2 on the nref
* line, 8x the unit's W/L at L=2.5) pulls idac down through a switch, so
* the idac line gets its V_SG in about 0.1 us instead of 3-4 us. It is
* self-limiting: the 4-unit diode takes the 14.5 uA, so at code 0 each itune
* output carries about 3.6 uA meanwhile, and at code 127 about 3.6 uA
* over its 12.8 uA.
* After k falls the line comes back from the low side, where the diode's
* own excess current returns it within tau ln 100 [sizing: start-up, idac
* line]. Off, the switch's gate sits below 0.1 V on a grounded source.
XMHS idac k hd vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHC hd iref vss vss sky130_fd_pr__nfet_01v8 W=8 L=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Kick: an nfet follower from vdd, gate on k, into iunit: while k is high it
* charges the DAC's gate line far faster than the 20 uA can, up to where
* the detector pulls k down. Off, its gate (below 0.1 V) is under its
* source (iunit, 0.73-0.81 V).
XMKS vdd k iunit vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- estimated wire loads on the long fan-out nets --------------------------
Cwidac idac vss 50f
Cwvcm vcm vss 50f
Cwt1 itune1 vss 30f
Cwt2 itune2 vss 30f
Cwt3 itune3 vss 30f
Cwt4 itune4 vss 30f
Cwt5 itune5 vss 30f
Cwt6 itune6 vss 30f
Cwt7 itune7 vss 30f
Cwt8 itune8 vss 30f
Cwb1 ibias1 vss 30f
Cwb2 ibias2 vss 30f
Cwb3 ibias3 vss 30f
Cwb4 ibias4 vss 30f
Cwb5 ibias5 vss 30f
Cwb6 ibias6 vss 30f
Cwb7 ibias7 vss 30f
Cwb8 ibias8 vss 30f
.ends lwt_bias
