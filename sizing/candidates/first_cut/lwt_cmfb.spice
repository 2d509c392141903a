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
* tracking I_t (32 uA = I_t/3.2 each). Each pair's sense device is split in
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
* tails: 2.5/16 of the 2 I_t tail, 32 uA each. The direct path's strength
* is the pairs' gm (so their current), the slow path's is fixed by the
* sinks' current (I_sink/I_D2 x gm); at 12.8 uA the slow path was 10x the
* direct one, and the node-1 loop had 34 deg of margin at code 0; at 32 uA
* it has about 50 deg (benches/cm_loop.sp; docs/notes/cm-loop.md).
XTA ta vbp vdd vdd sky130_fd_pr__pfet_01v8 W=78.1 L=0.5 nf=2 ad=11.3 as=22.7 pd=84 ps=168
XTB tb vbp vdd vdd sky130_fd_pr__pfet_01v8 W=78.1 L=0.5 nf=2 ad=11.3 as=22.7 pd=84 ps=168
* pair A: cmsp against vcm. W/L 200 at 16 uA: IC about 0.5 (weak inversion,
* gates at 0.25 V, sources near 1.25 V). Sense device as two fingers.
XA1P outp cmsp ta ta sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=101 ps=101
XA1N outn cmsp ta ta sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=101 ps=101
XA2 d2 vcm ta ta sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=2 ad=14.5 as=29 pd=103 ps=206
* pair B: cmsn against vcm
XB1P outp cmsn tb tb sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=101 ps=101
XB1N outn cmsn tb tb sky130_fd_pr__pfet_01v8 W=50 L=0.5 nf=1 ad=14.5 as=14.5 pd=101 ps=101
XB2 d2 vcm tb tb sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=2 ad=14.5 as=29 pd=103 ps=206

* ---- D2 and the CMFB-driven sink pair ----------------------------------------
* D2 takes the two vcm-side halves, 32 uA. The sinks are 2.43 x D2:
* nominal 78 uA = I_t + 16 uA of injection - 41 uA fixed (the loop trims
* it to what the quad's tail gives). W/L 50 (IC about 1.5) keeps V_DS(sat)
* near 0.11 V, so at the lowest output swing (0.15 V, two 8-9 MHz tones of
* 100 mV peak) they stay out of triode: at W/L 25 they did not, and IM3
* read -34.8 dBc against -38.9 dBc at W/L 50 (benches/im3.sp, tt). L = 2
* keeps their gates (about 1.1 pF each) small, so the slow path's pole at
* D2 stays high; the cost is their output conductance, about 25 uS at a
* 0.25 V output, most of the cell's loss (at L = 4 the node-1 loop's margin
* at code 0 fell below 45 deg); 200 um2 each.
XD2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 W=41.2 L=2 nf=2 ad=6 as=12 pd=45 ps=90
XSC1 outp d2 vss vss sky130_fd_pr__nfet_01v8 W=100 L=2 nf=4 ad=14.5 as=21.8 pd=108 ps=152
XSC2 outn d2 vss vss sky130_fd_pr__nfet_01v8 W=100 L=2 nf=4 ad=14.5 as=21.8 pd=108 ps=152

* estimated wire loads
Cwd d2 vss 10f
.ends lwt_cmfb
