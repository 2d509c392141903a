* lwt_bias: bias mirrors of the filter: the DAC's unit current, the fan-out
* of the DAC current to the eight Gm cells, their fixed 5 uA biases, and vcm.
*
* Ports
*   iref       current INTO the pin: the 10 uA reference, pushed in from a
*              higher node (the pin sits at an nfet V_GS, 0.70-0.77 V)
*   iunit      this block SOURCES 0.2 uA (iref/50) into lwt_dac7's iunit
*   idac       this block takes the DAC's sink current, (code+1) x 0.2 uA,
*              from this pin through a pfet diode; the pin sits at
*              vdd - V_SG: 0.445 V at 1.62 V, -20 C, full code, up to 1.3 V
*   vcm        output, 0.255 V common-mode reference (typical); drives gates
*              and the bench's source bias only, no dc load
*   itune1..8  each SOURCES idac/2 = (code+1) x 0.1 uA into one lwt_gm's
*              itune diode (pin from 0.3 V to 1.0 V)
*   ibias1..8  each SOURCES 5 uA (iref/2) into one lwt_gm's ibias diode
*   vdd vss    supply
*
* Every mirror is a low-voltage cascode mirror whose cascode gate is tied to
* the mirror gate. The cascode is a wide, short lvt device in weak
* inversion, so the mirror device keeps V_DS = V_GS(mirror) - V_GS(cascode)
* in its diode and in every output alike, at any current: that holds over
* the DAC's 128:1 range (both V_GS move by about n U_T ln 128), and needs no
* bias branch and no start-up circuit, since everything follows iref.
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

* nfet copy, 2 uA (1 unit), into the pfet diode of the iunit leg (vbu).
XMNU nu iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNUC vbu iref nu vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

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

* ---- iunit leg: 2 uA into 10 pfet units of 0.2 uA, one unit out -----------
* pfet unit W=10 L=10 at 0.2 uA (0.2 uA per square): gm/Id at most 18.3
* /V; 100 um2 gives sigma(dVt) 0.59 mV, sigma(I) 1.07% per unit. With the
* 2 uA nfet copy and the DAC's input unit, the full-scale sigma is 1.5%,
* common to all eight cells (a global fc shift) [sizing: iunit].
XMPU1 pu vbu vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPU2 pu vbu vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPU3 pu vbu vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPU4 pu vbu vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPU5 pu vbu vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPU6 pu vbu vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPU7 pu vbu vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPU8 pu vbu vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPU9 pu vbu vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPU10 pu vbu vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* lvt cascodes at 0.2 uA per square, gate on vbu: W=10 for the 2 uA diode,
* W=1 for the 0.2 uA output; V_SD(unit) 0.44-0.59 V [sizing: iunit].
XMPUC vbu vbu pu vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPUO puo vbu vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPUOC iunit vbu puo vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- idac fan-out: pfet diode of 2 units, eight outputs of 1 unit ----------
* pfet unit W=100 L=2: 12.8 uA at full code is 64 nA per square, near weak
* inversion (IC 0.6-1.3, gm/Id 17.5 /V at 1.62 V cold), so the diode's
* V_SG is 1.175 V there and idac keeps 0.445 V for the DAC's cascoded
* outputs (they need 0.29 V); 200 um2 gives sigma(dVt) 0.41 mV, sigma(I)
* 0.72% per cell at full code and 0.84% at code 0 [sizing: itune unit].
* lvt cascode W=50 L=1 per unit, gate on idac: V_SD(unit) 0.39-0.52 V at
* both end codes, and the pin reaches 1.14 V at 1.62 V cold
* [sizing: itune cascode]; an output holds its current within 0.04% from
* 0.3 V to 1.0 V (dac bench: itune_0v3_pct, itune_1v0_pct).
XMPT1 pt idac vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58
XMPT2 pt idac vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58
XMPTC idac idac pt vdd sky130_fd_pr__pfet_01v8_lvt W=100 L=1 ad=29 as=29 pd=200.58 ps=200.58
XMT1 pt1 idac vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58
XMTC1 itune1 idac pt1 vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMT2 pt2 idac vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58
XMTC2 itune2 idac pt2 vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMT3 pt3 idac vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58
XMTC3 itune3 idac pt3 vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMT4 pt4 idac vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58
XMTC4 itune4 idac pt4 vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMT5 pt5 idac vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58
XMTC5 itune5 idac pt5 vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMT6 pt6 idac vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58
XMTC6 itune6 idac pt6 vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMT7 pt7 idac vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58
XMTC7 itune7 idac pt7 vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMT8 pt8 idac vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=2 ad=29 as=29 pd=200.58 ps=200.58
XMTC8 itune8 idac pt8 vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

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
