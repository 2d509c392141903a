* lwt_cmfb output sources and common-mode feedback

.subckt lwt_cmfb outp outn cmsp cmsn vcm vbn vbp vdd vss

* fixed source pair, 0.7 I_t
* 6.3 x the pfet line, gm/I near 8 at full code. Regular pfets carry the
* larger share because their threshold matches twice as well as the lvt
* pair's. 387 um2 each, so that at code 0 (weak inversion) the pair adds
* 0.52 mV a device to the cell's offset.
XSF1 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=129 L=3 nf=4 ad=18.8 as=28.1 pd=140 ps=205
XSF2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=129 L=3 nf=4 ad=18.8 as=28.1 pd=140 ps=205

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
* 2.17 x D2: I_t and the injection less the fixed share, 0.38 I_t
* In weak inversion a source's offset share is its current times the lvt
* pfet's poor matching, so the CMFB drives the smaller share. L = 4 for
* area (368 um2): at 3.55 x D2 and 150 um2 each device gave 1.56 mV at
* code 0, the largest share of the cell's offset.
XD2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=42.4 L=4 nf=2 ad=12.3 as=6.1 pd=86 ps=43
XSC1 outp d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=92 L=4 nf=4 ad=13.4 as=20 pd=100 ps=146
XSC2 outn d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=92 L=4 nf=4 ad=13.4 as=20 pd=100 ps=146

.ends lwt_cmfb
