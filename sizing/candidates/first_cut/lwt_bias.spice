* lwt_bias bias mirrors, vcm and tune fan-out

.subckt lwt_bias iref iunit idac vcm itune1 itune2 itune3 itune4 itune5 itune6 itune7 itune8
+ ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 vdd vss

* nfet reference, iref into 5 units of 2 uA
* Every mirror here has a wide lvt cascode in weak inversion with its gate on
* the mirror gate. The unit then keeps V_DS = V_GS(unit) - V_GS(cascode) at any
* current, over the DAC's 128:1 range, with no bias branch of its own.
* unit W=4 L=10 at 2 uA, IC 4-5.4: 0.55% per unit [sizing: nfet unit]
XMNR1 nr iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR2 nr iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR3 nr iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR4 nr iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR5 nr iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt cascode W/L 32 per unit: unit V_DS 0.23-0.28 V [sizing: nfet unit]
XMNRC iref iref nr vss sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* nfet copy, 10 uA into vbp
* drain at 0.41 V at 1.62 V cold, where it needs 0.27 V [sizing: headroom]
XMNP1 np iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP2 np iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP3 np iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP4 np iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP5 np iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNPC vbp iref np vss sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* pfet reference diode vbp, 2 units of 5 uA
* unit W=36 L=3, IC 0.7-1.5: 0.88% per unit, V_SG 1.21 V cold [sizing: pfet unit]
XMPR1 pr vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPR2 pr vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
* lvt cascode W/L 20 per unit: unit V_SD 0.42-0.56 V [sizing: pfet unit]
XMPRC vbp vbp pr vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ibias1..8, one pfet unit and its cascode each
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

* vcm, 10 uA into a high-po resistor
* two pfet units of vbp
XMPV1 pv vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPV2 pv vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPVC vcm vbp pv vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* w=1.41, four segments, 25.5 kOhm: l centres vcm in 0.22-0.29 V [sizing: vcm]
XRV1 vcm rv1 vss sky130_fd_pr__res_high_po w=1.41 l=26.5
XRV2 rv1 rv2 vss sky130_fd_pr__res_high_po w=1.41 l=26.5
XRV3 rv2 rv3 vss sky130_fd_pr__res_high_po w=1.41 l=26.5
XRV4 rv3 vss vss sky130_fd_pr__res_high_po w=1.41 l=26.5
* 3.2 pF MIM, a pole near 2 MHz with the resistor
XCV vcm vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* iunit, 20 uA into the DAC's reference
* four pfet units: the DAC's 16 pF line charges in 0.6-0.7 us [sizing: dac line, iunit]
XMPI1 pi vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPI2 pi vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPI3 pi vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPI4 pi vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPIC iunit vbp pi vdd sky130_fd_pr__pfet_01v8_lvt W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* idac fan-out, 4-unit diode and eight outputs
* unit W=50 L=1, IC 0.75-1.3: idac keeps 0.46 V cold [sizing: itune unit, headroom]
* 50 um2: code-0 line tau 217-225 ns, 1.43% a cell [sizing: idac line, itune unit]
* diode of 4 units: twice the gm on the idac line for a fifth more gate
XMPT1 pt idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPT2 pt idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPT3 pt idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPT4 pt idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
* lvt cascodes W/L 25, 6 um2: itune pin up to 1.13 V cold [sizing: itune cascode]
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

* start-up, idac held down and iunit kicked up
* Node k stays high until the DAC's gate line (iunit) nears its level. Without
* it the idac line would wait 3-4 us for the DAC's 0.4 uA at code 0, and the
* DAC's gate line needs 0.6 us at its 20 uA (doc/notes/bias-startup.md).
* pull-up: three long pfets, gates at vss, 0.14-0.37 uA, the only static cost
* detector: 5 DAC units on iunit, k low with 3.9x margin or more [sizing: start-up]
XMKP0 kp1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKP1 kp2 vss kp1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKP2 k vss kp2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKD k iunit vss vss sky130_fd_pr__nfet_01v8 W=5 L=14 ad=1.45 as=1.45 pd=10.58 ps=10.58
* hold-down: 14.5 uA sink (W/L 3.2 on iref) through a switch on k
* The 4-unit diode takes the 14.5 uA, so each itune output carries about 3.6 uA
* extra until k falls. idac then returns from the low side [sizing: start-up].
XMHS idac k hd vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHC hd iref vss vss sky130_fd_pr__nfet_01v8 W=8 L=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* kick: nfet follower from vdd into iunit, off once k is below 0.1 V
XMKS vdd k iunit vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads on the long fan-out nets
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
