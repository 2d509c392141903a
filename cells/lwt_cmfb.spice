* lwt_cmfb output sources and common-mode feedback

.subckt lwt_cmfb outp outn cmsp cmsn vcm vbn vbp vdd vss

* fixed source pair, 0.4 I_t
* 3.8 x the pfet line, strong inversion: gm/I near 8
XSF1 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=52 L=2 nf=2 ad=6.3 as=12.6 pd=47 ps=94
XSF2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=52 L=2 nf=2 ad=6.3 as=12.6 pd=47 ps=94

* sense pairs, nfet, tails 20 uA at full code
XTA ta vbn vss vss sky130_fd_pr__nfet_01v8 W=18.75 L=0.5 nf=1 ad=5.4 as=5.4 pd=38 ps=38
XTB tb vbn vss vss sky130_fd_pr__nfet_01v8 W=18.75 L=0.5 nf=1 ad=5.4 as=5.4 pd=38 ps=38
* sense device split in two fingers, one on each output: a direct
* common-mode path with no differential term
XA1P outp cmsp ta vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XA1N outn cmsp ta vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XA2 d2 vcm ta vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=21 ps=41
XB1P outp cmsn tb vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XB1N outn cmsn tb vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XB2 d2 vcm tb vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=21 ps=41

* D2 and the driven source pair
* 3.55 x D2: I_t and the injection less the fixed share
XD2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=21.2 L=2 nf=1 ad=6.1 as=6.1 pd=43 ps=43
XSC1 outp d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=75.4 L=2 nf=4 ad=11 as=16.4 pd=82 ps=120
XSC2 outn d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=75.4 L=2 nf=4 ad=11 as=16.4 pd=82 ps=120

.ends lwt_cmfb
