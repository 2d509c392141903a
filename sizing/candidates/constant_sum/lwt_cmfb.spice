* lwt_cmfb output sinks and common-mode feedback

.subckt lwt_cmfb outp outn cmsp cmsn vcm vbn vbp vdd vss

* fixed sink pair, 0.4 I_t
* 3.18 x the itune diode, strong inversion for low gm/I
XSF1 outp vbn vss vss sky130_fd_pr__nfet_01v8 W=50 L=4 nf=2 ad=7.3 as=14.5 pd=54 ps=108
XSF2 outn vbn vss vss sky130_fd_pr__nfet_01v8 W=50 L=4 nf=2 ad=7.3 as=14.5 pd=54 ps=108

* sense pairs, lvt for the 0.45 V common mode
* tails 32 uA, 2.5/16 of the 2 I_t tail
XTA ta vbp vdd vdd sky130_fd_pr__pfet_01v8 W=78.1 L=0.5 nf=2 ad=11.3 as=22.7 pd=84 ps=168
XTB tb vbp vdd vdd sky130_fd_pr__pfet_01v8 W=78.1 L=0.5 nf=2 ad=11.3 as=22.7 pd=84 ps=168
* sense device in two fingers, one on each output
XA1P outp cmsp ta ta sky130_fd_pr__pfet_01v8_lvt W=25 L=1 nf=1 ad=7.3 as=7.3 pd=51 ps=51
XA1N outn cmsp ta ta sky130_fd_pr__pfet_01v8_lvt W=25 L=1 nf=1 ad=7.3 as=7.3 pd=51 ps=51
XA2 d2 vcm ta ta sky130_fd_pr__pfet_01v8_lvt W=50 L=1 nf=2 ad=7.3 as=14.5 pd=54 ps=108
XB1P outp cmsn tb tb sky130_fd_pr__pfet_01v8_lvt W=25 L=1 nf=1 ad=7.3 as=7.3 pd=51 ps=51
XB1N outn cmsn tb tb sky130_fd_pr__pfet_01v8_lvt W=25 L=1 nf=1 ad=7.3 as=7.3 pd=51 ps=51
XB2 d2 vcm tb tb sky130_fd_pr__pfet_01v8_lvt W=50 L=1 nf=2 ad=7.3 as=14.5 pd=54 ps=108

* D2 and the driven sink pair
* IC about 8 at the 0.45 V outputs: gm/I near 7
XD2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.3 as=2.3 pd=17 ps=17
XSC1 outp d2 vss vss sky130_fd_pr__nfet_01v8 W=19.4 L=2 nf=2 ad=2.8 as=5.6 pd=22 ps=44
XSC2 outn d2 vss vss sky130_fd_pr__nfet_01v8 W=19.4 L=2 nf=2 ad=2.8 as=5.6 pd=22 ps=44
.ends lwt_cmfb
