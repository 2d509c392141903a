* lwt_lpf3 third-order Gm-C lowpass

.subckt lwt_lpf3 inp inn outp outn vcm iref tune0 tune1 tune2 tune3 tune4 tune5 tune6 vdd vss

* bias and tune DAC
Xbias iref iunit idac vcm it1 it2 it3 it4 it5 it6 it7 it8
+ ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss lwt_bias
Xdac tune0 tune1 tune2 tune3 tune4 tune5 tune6 iunit idac vdd vss lwt_dac7

* node 1: inputs, termination Gs, G21
* a crossed input pair is a minus sign of the ladder
*    cell  inp  inn  outp outn cmsp cmsn vcm itune ibias
Xgin1 inp  inn  n1p  n1n  n1p  n1n  vcm it1 ib1 vdd vss lwt_gm
Xgin2 inp  inn  n1p  n1n  n1p  n1n  vcm it2 ib2 vdd vss lwt_gm
Xgs   n1n  n1p  n1p  n1n  n1p  n1n  vcm it3 ib3 vdd vss lwt_gm
Xg21  n2n  n2p  n1p  n1n  n1p  n1n  vcm it4 ib4 vdd vss lwt_gm

* node 2: gyrator capacitor (L2)
Xg12  n1p  n1n  n2p  n2n  n2p  n2n  vcm it5 ib5 vdd vss lwt_gm
Xg32  outn outp n2p  n2n  n2p  n2n  vcm it6 ib6 vdd vss lwt_gm

* node 3: G23, termination GL
Xg23  n2p  n2n  outp outn outp outn vcm it7 ib7 vdd vss lwt_gm
Xgl   outn outp outp outn outp outn vcm it8 ib8 vdd vss lwt_gm

* node capacitors
* Node 3 has no MIM: the PGA and the pins of four cells make its Cu.
Xc1 n1p n1n vss lwt_node1
Xc2 n2p n2n vss lwt_node2

* estimated wire loads
* each ladder node runs past four cells
Cw1p n1p vss 30f
Cw1n n1n vss 30f
Cw2p n2p vss 30f
Cw2n n2n vss 30f
Cw3p outp vss 30f
Cw3n outn vss 30f
.ends lwt_lpf3

* node capacitors, MIM a side
* The node totals stand at the prototype's C1 : L2 : C3 = 1 : 2 : 1 with
* the drawn cell's pins counted (sizing/ladder_prototype.py): the smallest
* Cu is node 3's, the PGA with two cell inputs and two outputs, 3.9 pF at
* tt, and nodes 1 and 2 are made up to Cu and 2 Cu. One subcircuit a node,
* so that the cm_loop and core_loop benches load a cell with the same parts.
.subckt lwt_node1 p n vss
* 0.45 pF: Cu less four cell outputs and two inputs
XCP p vss sky130_fd_pr__cap_mim_m3_1 W=14.8 L=14.8
XCN n vss sky130_fd_pr__cap_mim_m3_1 W=14.8 L=14.8
.ends lwt_node1

.subckt lwt_node2 p n vss
* 4.94 pF: 2 Cu less two cell outputs and two inputs
XCP p vss sky130_fd_pr__cap_mim_m3_1 W=49.5 L=49.5
XCN n vss sky130_fd_pr__cap_mim_m3_1 W=49.5 L=49.5
.ends lwt_node2
