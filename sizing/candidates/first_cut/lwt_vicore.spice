* lwt_vicore feedback V-I core

.subckt lwt_vicore inp inn x1 x2 g1 g2 ibias vdd vss

* triode pair, gates at vdd
* W/L 1.58: I1 98 uA at V_X 0.25 V [sizing: triode]; 14 um2 keeps C_X small
XM13 x1 vdd vss vss sky130_fd_pr__nfet_01v8 W=4.75 L=3 nf=1 ad=1.38 as=1.38 pd=10.1 ps=10.1
XM14 x2 vdd vss vss sky130_fd_pr__nfet_01v8 W=4.75 L=3 nf=1 ad=1.38 as=1.38 pd=10.1 ps=10.1

* core amplifiers, X on the non-inverting input
XA1 x1 inp g1 ibias vcn vcp vbpa vdd vss lwt_vicore_amp
XA2 x2 inn g2 ibias vcn vcp vbpa vdd vss lwt_vicore_amp

* local bias from ibias
* nfet diode W/L 2.3, IC about 2; the fold sinks copy it x12
XB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4.6 L=2 nf=1 ad=1.33 as=1.33 pd=10.4 ps=10.4
* nfet leg, 5 uA into the tails' pfet diode
XB1 vbpa ibias vss vss sky130_fd_pr__nfet_01v8 W=4.6 L=2 nf=1 ad=1.33 as=1.33 pd=10.4 ps=10.4
* pfet diode W/L 33, IC about 1; the tails copy it x12
XB2 vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8 W=16.5 L=0.5 nf=1 ad=4.8 as=4.8 pd=34 ps=34
* nfet cascode gate vcn: 5 uA into a narrow nfet diode (W/L 0.6, IC about 8)
XB3 vcn vbpa vdd vdd sky130_fd_pr__pfet_01v8 W=16.5 L=0.5 nf=1 ad=4.8 as=4.8 pd=34 ps=34
XB4 vcn vcn vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=2 nf=1 ad=0.35 as=0.35 pd=3.2 ps=3.2
* pfet cascode gate vcp: 5 uA out of a narrow pfet diode (W/L 1, IC about 33)
XB5 vcp ibias vss vss sky130_fd_pr__nfet_01v8 W=4.6 L=2 nf=1 ad=1.33 as=1.33 pd=10.4 ps=10.4
XB6 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6

* estimated wire loads
Cwx1 x1 vss 5f
Cwx2 x2 vss 5f
Cwb ibias vss 10f
.ends lwt_vicore

* folded-cascode core amplifier
* out = A (vp - vm), vp (X) on the mirror's diode side
.subckt lwt_vicore_amp vp vm out vbn vcn vcp vbpa vdd vss

* tail
* 60 uA, 12 x the 5 uA pfet diode
XT ts vbpa vdd vdd sky130_fd_pr__pfet_01v8 W=198 L=0.5 nf=6 ad=24 as=33 pd=206 ps=240

* input pair, pfet_01v8 at V_cm
* W/L 200 at 30 uA, gm 0.46 mS [sizing: loop]: sets the core loop's crossover
* 50 um2 for 1.2 mV sigma; the X-side gate (0.2 pF) is most of C_X
XI1 f1 vp ts ts sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=2 ad=14.5 as=29 pd=108 ps=216
XI2 f2 vm ts ts sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=2 ad=14.5 as=29 pd=108 ps=216

* fold sinks
* 60 uA, x12 of the 5 uA diode; 110 um2 holds their share of offset near 0.6 mV
XS1 f1 vbn vss vss sky130_fd_pr__nfet_01v8 W=55 L=2 nf=2 ad=8 as=16 pd=59 ps=114
XS2 f2 vbn vss vss sky130_fd_pr__nfet_01v8 W=55 L=2 nf=2 ad=8 as=16 pd=59 ps=114

* nfet cascodes
* 30 uA, W/L 20: the fold-node pole near 290 MHz
XN1 od vcn f1 vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XN2 out vcn f2 vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* load mirror, gates on the diode side's cascode drain (od)
* The X signal reaches the output through this mirror, so its pole is in the
* core loop. Short, narrow devices (W/L 16) put it near 300 MHz.
XP1 p1 od vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.3 as=2.3 pd=17 ps=17
XP2 p2 od vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.3 as=2.3 pd=17 ps=17
* cascodes, gates on vcp
XQ1 od vcp p1 vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XQ2 out vcp p2 vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
.ends lwt_vicore_amp
