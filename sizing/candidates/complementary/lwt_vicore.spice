* lwt_vicore V-I core

.subckt lwt_vicore inp inn x1 x2 g1 g2 ibias vbn vbp vcas vdd vss

* triode pair, sources joined, wells on the sources
XM13 x1 vss t t sky130_fd_pr__pfet_01v8_lvt W=15 L=1.5 nf=2 ad=2.175 as=4.35 pd=15.75 ps=31.5
XM14 x2 vss t t sky130_fd_pr__pfet_01v8_lvt W=15 L=1.5 nf=2 ad=2.175 as=4.35 pd=15.75 ps=31.5

* tail 2 I1
XRT vdd t vss sky130_fd_pr__res_high_po W=2 L=5
XCT vss t vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 nf=1 ad=1 as=1 pd=4 ps=4

* amplifiers
XA1 x1 inp g1 vbn vbp vcn vcp vdd vss lwt_vicore_amp
XA2 x2 inn g2 vbn vbp vcn vcp vdd vss lwt_vicore_amp

* cascode gates from ibias
XB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
* vcas: two stacked nfet diodes at the cascodes' density, 10 uA
XB1 vcas vpb vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XB2 vcas vcas vc1 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XB9 vc1 vc1 vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
* vcp: pfet cascode gate, narrow pfet diode far below vdd
XB3 vcp ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XB4 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=2 nf=1 ad=0.17 as=0.17 pd=1.8 ps=1.8
* vcn: nfet cascode gate, narrow nfet diode fed from a pfet copy
XB5 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XB6 vpb ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XB7 vcn vpb vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XB8 vcn vcn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
.ends lwt_vicore

.subckt lwt_vicore_amp vp vm out vbn vbp vcn vcp vdd vss
* tail 50 uA, 3.9 x the itune diode
XT ts vbn vss vss sky130_fd_pr__nfet_01v8 W=46.9 L=0.5 nf=4 ad=6.8 as=8.5 pd=54 ps=68
* input pair, nfet for the high input common mode and the low slope
XI1 f1 vp ts vss sky130_fd_pr__nfet_01v8 W=48 L=1 nf=4 ad=3.36 as=5.28 pd=26.4 ps=38.4
XI2 f2 vm ts vss sky130_fd_pr__nfet_01v8 W=48 L=1 nf=4 ad=3.36 as=5.28 pd=26.4 ps=38.4
* fold sources 37.5 uA, 2.93 x the pfet line
XS1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=23 ps=46
XS2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=23 ps=46
* pfet cascodes
XN1 od vcp f1 vdd sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=1 ad=3.5 as=3.5 pd=25 ps=25
XN2 out vcp f2 vdd sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=1 ad=3.5 as=3.5 pd=25 ps=25
* nfet cascode mirror load
XP1 p1 od vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XP2 p2 od vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XQ1 od vcn p1 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XQ2 out vcn p2 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
.ends lwt_vicore_amp
