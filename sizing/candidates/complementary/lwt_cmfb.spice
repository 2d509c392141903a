* lwt_cmfb output sources and common-mode feedback

.subckt lwt_cmfb outp outn cmsp cmsn vcm vbn vbp vdd vss

* fixed source pair, 0.4 I_t
XSF1 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=21.8 L=1 nf=2 ad=3.2 as=6.3 pd=25 ps=50
XSF2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=21.8 L=1 nf=2 ad=3.2 as=6.3 pd=25 ps=50

* sense pairs, tails 20 uA
XTA ta vbn vss vss sky130_fd_pr__nfet_01v8 W=18.75 L=0.5 nf=1 ad=5.4 as=5.4 pd=38 ps=38
XTB tb vbn vss vss sky130_fd_pr__nfet_01v8 W=18.75 L=0.5 nf=1 ad=5.4 as=5.4 pd=38 ps=38
XA1P outp cmsp ta vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XA1N outn cmsp ta vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XA2 d2 vcm ta vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XB1P outp cmsn tb vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XB1N outn cmsn tb vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XB2 d2 vcm tb vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* D2 and the driven source pair
XD2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=10.6 L=1 nf=1 ad=3.1 as=3.1 pd=22 ps=22
XSC1 outp d2 vdd vdd sky130_fd_pr__pfet_01v8 W=37.7 L=1 nf=2 ad=5.5 as=10.9 pd=41 ps=82
XSC2 outn d2 vdd vdd sky130_fd_pr__pfet_01v8 W=37.7 L=1 nf=2 ad=5.5 as=10.9 pd=41 ps=82
.ends lwt_cmfb
