* lwt_vicore V-I core

.subckt lwt_vicore inp inn x1 x2 g1 g2 ibias vdd vss

* triode pair, constant sum
* W/L 3.5: 140 uA a side at V_DS 0.2 V with the sources at 0.25 V (tt)
XM13 x1 vdd t vss sky130_fd_pr__nfet_01v8 W=10.5 L=3 nf=1 ad=3.05 as=3.05 pd=21.6 ps=21.6
XM14 x2 vdd t vss sky130_fd_pr__nfet_01v8 W=10.5 L=3 nf=1 ad=3.05 as=3.05 pd=21.6 ps=21.6

* tail 2 I1
* 48 x the ibias diode, 240 uA; the rest of 2 I1 flows in RT
XMT t ibias vss vss sky130_fd_pr__nfet_01v8 W=96 L=1 nf=8 ad=13.9 as=16.7 pd=110 ps=132
* common-mode conductance for the core loop, about 40 uA at 0.25 V
XRT t vss vss sky130_fd_pr__res_high_po W=1 L=18.4

* amplifiers
XA1 x1 inp g1 ibias vcn vcp vbpa vdd vss lwt_vicore_amp
XA2 x2 inn g2 ibias vcn vcp vbpa vdd vss lwt_vicore_amp

* bias from ibias
* nfet diode at 5 uA, the unit of the tail and the fold sinks
XB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XB1 vbpa ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XB2 vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8 W=16.5 L=0.5 nf=1 ad=4.8 as=4.8 pd=34 ps=34
* cascode gates: narrow diodes about 0.15 V over the sinks' V_GS
XB3 vcn vbpa vdd vdd sky130_fd_pr__pfet_01v8 W=16.5 L=0.5 nf=1 ad=4.8 as=4.8 pd=34 ps=34
XB4 vcn vcn vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=2 nf=1 ad=0.35 as=0.35 pd=3.2 ps=3.2
XB5 vcp ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XB6 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
.ends lwt_vicore

.subckt lwt_vicore_amp vp vm out vbn vcn vcp vbpa vdd vss
* tail 60 uA
XT ts vbpa vdd vdd sky130_fd_pr__pfet_01v8 W=198 L=0.5 nf=6 ad=24 as=33 pd=206 ps=240
* input pair, lvt for the 0.45 V input common mode
* 380 um2 each for offset; wells on the tail
XI1 f1 vp ts ts sky130_fd_pr__pfet_01v8_lvt W=190 L=2 nf=2 ad=27.6 as=55 pd=200 ps=400
XI2 f2 vm ts ts sky130_fd_pr__pfet_01v8_lvt W=190 L=2 nf=2 ad=27.6 as=55 pd=200 ps=400
* fold sinks 45 uA: the pair's 30 uA and 15 uA for the cascode branch
XS1 f1 vbn vss vss sky130_fd_pr__nfet_01v8 W=18 L=1 nf=2 ad=2.6 as=5.2 pd=20 ps=40
XS2 f2 vbn vss vss sky130_fd_pr__nfet_01v8 W=18 L=1 nf=2 ad=2.6 as=5.2 pd=20 ps=40
* nfet cascodes
XN1 od vcn f1 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XN2 out vcn f2 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
* pfet cascode mirror load, 15 uA; short devices keep its pole high
XP1 p1 od vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XP2 p2 od vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XQ1 od vcp p1 vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XQ2 out vcp p2 vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
.ends lwt_vicore_amp
