* lwt_cmfb output sources and common-mode feedback

.subckt lwt_cmfb outp outn cmsp cmsn vcm vbn vbp vdd vss

* fixed source pair, 0.4 I_t
* 3.8 x the pfet line, strong inversion: gm/I near 8. Their gates load
* the pfet line, which a code-0 current of 0.1 uA pulls down at power-up:
* at 0.7 I_t and 387 um2 the filter was not up after the start-up bench's
* 25 us (slow_cold, code 0, extracted).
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
* The pair must carry the whole output current alone at power-up, while
* the pfet line settles. L = 3 for area (339 um2): the lvt pfet matches
* half as well as the regular one, and at L = 2 (150 um2) each device gave
* 1.56 mV of the cell's offset at code 0. L = 4 cost the common-mode loop
* 6-7 deg (node 2, code 127, schematic).
XD2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=31.8 L=3 nf=2 ad=9.2 as=4.6 pd=65 ps=33
XSC1 outp d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=113 L=3 nf=4 ad=16.4 as=24.6 pd=123 ps=180
XSC2 outn d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=113 L=3 nf=4 ad=16.4 as=24.6 pd=123 ps=180

.ends lwt_cmfb
