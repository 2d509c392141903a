* lwt_cmfb output sinks and CMFB

.subckt lwt_cmfb outp outn cmsp cmsn vcm vbn vbp vdd vss

* fixed sink pair, 0.4 I_t
* Keep the fixed share at 0.4 I_t or less, so that node 1 can rise from 0 V
* at power-up. There only the input cells source current (2 I_t a side),
* while its four cells' fixed sinks take 1.6 I_t (doc/notes/startup-deadlock.md).
* 3.18 x the itune diode, 41 uA, IC about 3; 200 um2 keeps the output load small
XSF1 outp vbn vss vss sky130_fd_pr__nfet_01v8 W=50 L=4 nf=2 ad=7.3 as=14.5 pd=54 ps=108
XSF2 outn vbn vss vss sky130_fd_pr__nfet_01v8 W=50 L=4 nf=2 ad=7.3 as=14.5 pd=54 ps=108

* CMFB pair tails
* 2.5/16 of the 2 I_t tail, 32 uA each, for the node-1 loop's margin
XTA ta vbp vdd vdd sky130_fd_pr__pfet_01v8 W=78.1 L=0.5 nf=2 ad=11.3 as=22.7 pd=84 ps=168
XTB tb vbp vdd vdd sky130_fd_pr__pfet_01v8 W=78.1 L=0.5 nf=2 ad=11.3 as=22.7 pd=84 ps=168

* pair A, cmsp against vcm
* Each sense device is two equal fingers with drains on outp and outn, so its
* current reaches both outputs alike: the fast common-mode path, with no
* differential term.
* W/L 200 at 16 uA, IC about 0.5
XA1P outp cmsp ta ta sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=101 ps=101
XA1N outn cmsp ta ta sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=101 ps=101
XA2 d2 vcm ta ta sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=2 ad=14.5 as=29 pd=103 ps=206

* pair B, cmsn against vcm
XB1P outp cmsn tb tb sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=101 ps=101
XB1N outn cmsn tb tb sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=101 ps=101
XB2 d2 vcm tb tb sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=2 ad=14.5 as=29 pd=103 ps=206

* D2 and the CMFB-driven sink pair
* D2 takes both vcm-side halves, 32 uA
XD2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 W=41.2 L=2 nf=2 ad=6 as=12 pd=45 ps=90
* 2.43 x D2, W/L 50: V_DS(sat) 0.11 V, out of triode at a 0.15 V output for IM3
* L = 2 keeps the D2 pole high, at 25 uS of output conductance
XSC1 outp d2 vss vss sky130_fd_pr__nfet_01v8 W=100 L=2 nf=4 ad=14.5 as=21.8 pd=108 ps=152
XSC2 outn d2 vss vss sky130_fd_pr__nfet_01v8 W=100 L=2 nf=4 ad=14.5 as=21.8 pd=108 ps=152

* estimated wire load
Cwd d2 vss 10f
.ends lwt_cmfb
