* lwt_cmfb: output sinks and common-mode feedback of one lwt_gm cell.
*
* Ports
*   outp outn  cell outputs (sinks and the CMFB's injection act on them)
*   cmsp cmsn  CMFB sense inputs (lwt_lpf3 ties them to outp/outn)
*   vcm        common-mode reference (gates only)
*   vbn        nfet I_t line from lwt_mult (itune diode's gate)
*   vbp        pfet I_t line from lwt_mult (1/16 of the 2 I_t tail)
*   vdd vss    supply
*
* Each output sources I_t from the quad (M3/M4); the sinks take it back:
* a fixed matched pair at 0.4 I_t, gate on vbn, outside the loop, and a
* CMFB-driven pair at the rest. The fixed share stays at or below 0.4 I_t so
* that a ladder node held near 0 V at power-up, where only the two input
* cells source current into node 1 (2 I_t a side) and its four cells' sinks
* pull, cannot hold the node down (second review, case 1: four fixed pairs
* take 1.6 I_t < 2 I_t, and the CMFB-driven share falls to zero at low CM).
*
* CMFB: two pfet pairs, cmsp against vcm and cmsn against vcm, tails
* tracking I_t (12.8 uA = I_t/8 each). Each pair's sense device is split in
* two equal fingers with drains on outp and outn, so its current goes to
* both outputs alike (a direct, fast common-mode path with no differential
* term); each pair's vcm-side device feeds the nfet diode D2, whose mirror is
* the CMFB-driven sink pair (the slow path, with full range). A rise of the
* output common mode cuts the injection and raises the sinks: both paths
* are negative feedback.

.subckt lwt_cmfb outp outn cmsp cmsn vcm vbn vbp vdd vss

* ---- fixed matched sink pair, 0.4 I_t = 41 uA -----------------------------
* 3.18 x the itune diode (W 15.7, same L): W/L 12.5 at IC about 3, V_DS(sat)
* about 0.13 V against 0.2 V at the lowest output swing. 200 um2 each: the
* plan's 900 um2 put 0.36 pF on each output (four outputs load node 1,
* whose whole capacitance is Cu, about 1.7 pF), while at 0.4 I_t their
* mismatch reaches the input as only about 0.6 mV at 200 um2
* (docs/notes/output-capacitance.md).
XSF1 outp vbn vss vss sky130_fd_pr__nfet_01v8 W=50 L=4 nf=2 ad=7.3 as=14.5 pd=54 ps=108
XSF2 outn vbn vss vss sky130_fd_pr__nfet_01v8 W=50 L=4 nf=2 ad=7.3 as=14.5 pd=54 ps=108

* ---- CMFB pairs ------------------------------------------------------------
* tails: 1/16 of the 2 I_t tail, 12.8 uA each
XTA ta vbp vdd vdd sky130_fd_pr__pfet_01v8 W=31.25 L=0.5 nf=1 ad=9.1 as=9.1 pd=63 ps=63
XTB tb vbp vdd vdd sky130_fd_pr__pfet_01v8 W=31.25 L=0.5 nf=1 ad=9.1 as=9.1 pd=63 ps=63
* pair A: cmsp against vcm. W/L 80 at 6.4 uA: IC about 0.5 (weak inversion,
* gates at 0.25 V, sources near 1.25 V). Sense device as two fingers.
XA1P outp cmsp ta ta sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XA1N outn cmsp ta ta sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XA2 d2 vcm ta ta sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=2 ad=5.8 as=11.6 pd=41 ps=82
* pair B: cmsn against vcm
XB1P outp cmsn tb tb sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XB1N outn cmsn tb tb sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XB2 d2 vcm tb tb sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=2 ad=5.8 as=11.6 pd=41 ps=82

* ---- D2 and the CMFB-driven sink pair ----------------------------------------
* D2 takes the two vcm-side halves, 12.8 uA. The sinks are 5.33 x D2:
* nominal 68 uA = I_t + 6.4 uA of injection - 41 uA fixed. W/L 25 (IC
* about 2.5) keeps V_DS(sat) near 0.13 V, and L = 4 keeps their output
* conductance near 6 uS at a 0.25 V output (at L = 2 it was 25 uS, and the
* cell's own loss took 2.4 dB off the filter's dc gain); 400 um2 each.
* Their gates (about 2 pF each) set the slow path's pole at D2; the direct
* path carries the common-mode loop above it.
XD2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 W=18.8 L=4 nf=1 ad=5.5 as=5.5 pd=38 ps=38
XSC1 outp d2 vss vss sky130_fd_pr__nfet_01v8 W=100 L=4 nf=4 ad=14.5 as=21.8 pd=108 ps=152
XSC2 outn d2 vss vss sky130_fd_pr__nfet_01v8 W=100 L=4 nf=4 ad=14.5 as=21.8 pd=108 ps=152

* estimated wire loads
Cwd d2 vss 10f
.ends lwt_cmfb
