* lwt_cmfb output sources and common-mode feedback

.subckt lwt_cmfb outp outn cmsp cmsn vcm vbn vbp vdd vss

* fixed source pair, 0.56 I_t
* 5.3 x the pfet line, strong inversion. The larger the fixed share, the
* lower the driven pair's mirror ratio and the higher the pole at D2; at
* 0.4 I_t node 1's common-mode loop kept 44.8 deg at code 0 (fast_hot,
* extracted, doc/notes/cm-loop-code0.md). Their gates load the pfet line,
* which a code-0 current of 0.1 uA pulls down at power-up: at 0.7 I_t and
* 387 um2 the filter was not up after the start-up bench's 25 us
* (slow_cold, code 0, extracted).
XSF1 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=72 L=2 nf=2 ad=8.7 as=17.4 pd=65 ps=130
XSF2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=72 L=2 nf=2 ad=8.7 as=17.4 pd=65 ps=130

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
* 2.72 x D2: I_t and the injection less the fixed share
* At power-up, until the pfet line settles, the pair alone sources at most
* 0.95 of the quad's current at tt (both tails through D2), so at code 0
* the outputs wait for the fixed pair. L = 3 for area (264 um2): the lvt
* pfet matches half as well as the regular one, and at L = 2 (150 um2,
* 0.64 I_t) each device gave 1.56 mV of the cell's offset at code 0.
XD2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32.3 L=3 nf=2 ad=9.4 as=4.7 pd=66 ps=34
XSC1 outp d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=88 L=3 nf=4 ad=12.8 as=19.2 pd=96 ps=140
XSC2 outn d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=88 L=3 nf=4 ad=12.8 as=19.2 pd=96 ps=140

.ends lwt_cmfb
