* lwt_lpf3: the I-channel filter: a third-order Butterworth Gm-C lowpass,
* eight identical lwt_gm cells, node capacitors, bias and tune DAC.
*
* Ports
*   inp inn    differential input (from the mixer, 500 ohm a side, on vcm)
*   outp outn  differential output (to the PGA, 1 pF a side)
*   vcm        common-mode reference out (0.25 V; the mixer's output CM)
*   iref       current INTO the pin: the 10 uA reference
*   tune0..6   static tune code (vdd = 1), code 0..127
*   vdd vss    supply
*
* Ladder (normalised C1 = 1, L2 = 2, C3 = 1; doubly terminated, 0 dB with
* two input cells, as in Lo, Hung and Ismail, Section III):
*   C1 dV1/dt = Gm (2 Vin - V1 - V2)   cells Gin1, Gin2, Gs, G21
*   C2 dV2/dt = Gm (V1 - V3)           cells G12, G32
*   C3 dV3/dt = Gm (V2 - V3)           cells G23, GL
* A minus sign is a crossed input pair. Each node's whole capacitance per
* side is Cu (nodes 1 and 3) or 2 Cu (node 2): its MIM capacitor plus the
* cells' pins (about 0.25 pF per cell output, measured) plus, on node 3,
* the PGA's 1 pF, with Cu = Gm/(2 pi fc). Sizes: sizing/ladder.py.
*
* The blocks lwt_gm (lwt_vicore, lwt_mult, lwt_cmfb), lwt_bias and
* lwt_dac7 are the configuration's cells: signoff supplies them; a plain
* ngspice deck includes their files.

.subckt lwt_lpf3 inp inn outp outn vcm iref tune0 tune1 tune2 tune3 tune4 tune5 tune6 vdd vss

* ---- bias and tune DAC --------------------------------------------------
Xbias iref iunit idac vcm it1 it2 it3 it4 it5 it6 it7 it8
+ ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss lwt_bias
Xdac tune0 tune1 tune2 tune3 tune4 tune5 tune6 iunit idac vdd vss lwt_dac7

* ---- node 1: inputs in, termination Gs, inductor current out ---------------
*    cell  inp  inn  outp outn cmsp cmsn vcm itune ibias
Xgin1 inp  inn  n1p  n1n  n1p  n1n  vcm it1 ib1 vdd vss lwt_gm
Xgin2 inp  inn  n1p  n1n  n1p  n1n  vcm it2 ib2 vdd vss lwt_gm
Xgs   n1n  n1p  n1p  n1n  n1p  n1n  vcm it3 ib3 vdd vss lwt_gm
Xg21  n2n  n2p  n1p  n1n  n1p  n1n  vcm it4 ib4 vdd vss lwt_gm
* ---- node 2: the gyrator's capacitor (L2) ----------------------------------
Xg12  n1p  n1n  n2p  n2n  n2p  n2n  vcm it5 ib5 vdd vss lwt_gm
Xg32  outn outp n2p  n2n  n2p  n2n  vcm it6 ib6 vdd vss lwt_gm
* ---- node 3 (the output): G23 in, termination GL --------------------------
Xg23  n2p  n2n  outp outn outp outn vcm it7 ib7 vdd vss lwt_gm
Xgl   outn outp outp outn outp outn vcm it8 ib8 vdd vss lwt_gm

* ---- node capacitors (subcircuits below) ------------------------------------
Xc1 n1p n1n vss lwt_node1
Xc2 n2p n2n vss lwt_node2
Xc3 outp outn vss lwt_node3

* estimated wire loads: each ladder node runs past four cells
Cw1p n1p vss 30f
Cw1n n1n vss 30f
Cw2p n2p vss 30f
Cw2n n2n vss 30f
Cw3p outp vss 30f
Cw3n outn vss 30f
.ends lwt_lpf3

* ---- node capacitors: MIM (2.03 fF/um2) with a series lead resistor --------
* One subcircuit a node, so that benches/cm_loop.sp and core_loop.sp load
* a cell with the very same parts. Values from sizing/ladder.py (tt, the
* cell's measured two-port, target fc 28 MHz, Butterworth shape to
* 1.5 fc). The cells' core loop leaves Gm(jw) about 27 deg late at 20 MHz
* (benches/core_loop.sp), so a terminating cell (Gs, GL) acts at its node
* as a negative capacitance of about Gm tau, and the gyrator (G12/G21,
* G23/G32) gives the inductor a negative series resistance; the values are
* therefore not Cu, 2 Cu, Cu, and the lead resistors give back part of
* the lag (R5; docs/notes/core-loop-speed.md). Predicted from the block
* runs: fc 28.0 MHz at full code and 0.23 MHz at code 0, 18.8 and 19.8 dB
* at twice the cutoff.
.subckt lwt_node1 p n vss
* 2.11 pF a side, lead 1.19 kOhm
XCP cp vss sky130_fd_pr__cap_mim_m3_1 W=32.2 L=32.2
XCN cn vss sky130_fd_pr__cap_mim_m3_1 W=32.2 L=32.2
XRP p cp vss sky130_fd_pr__res_high_po W=1 L=2.48
XRN n cn vss sky130_fd_pr__res_high_po W=1 L=2.48
.ends lwt_node1

.subckt lwt_node2 p n vss
* 3.99 pF a side, lead 1.64 kOhm
XCP cp vss sky130_fd_pr__cap_mim_m3_1 W=44.3 L=44.3
XCN cn vss sky130_fd_pr__cap_mim_m3_1 W=44.3 L=44.3
XRP p cp vss sky130_fd_pr__res_high_po W=1 L=3.88
XRN n cn vss sky130_fd_pr__res_high_po W=1 L=3.88
.ends lwt_node2

.subckt lwt_node3 p n vss
* 3.98 pF a side besides the 1 pF PGA load, lead 0.94 kOhm
XCP cp vss sky130_fd_pr__cap_mim_m3_1 W=44.3 L=44.3
XCN cn vss sky130_fd_pr__cap_mim_m3_1 W=44.3 L=44.3
XRP p cp vss sky130_fd_pr__res_high_po W=1 L=1.71
XRN n cn vss sky130_fd_pr__res_high_po W=1 L=1.71
.ends lwt_node3
