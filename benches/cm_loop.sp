* cm_loop: common-mode loop gain at each ladder node, all sense inputs broken
*
* Each ladder node is built as in cells/lwt_lpf3.spice from lwt_gm cells:
* the cells whose outputs it carries (node 1: Gin1, Gin2, Gs, G21; node 2:
* G12, G32; node 3: G23, GL), its MIM capacitor a side (and on node 3 the
* 1 pF PGA load), and the cells whose inputs it drives (node 1: Gs, G12;
* node 2: G21, G23; node 3: G32, GL), those cells' outputs on their own
* node's capacitor with their CMFB closed. Inputs that come from another
* node, or from the mixer, sit on vcm through 500 ohm. The sense inputs
* (cmsp/cmsn) of all the node's cells are broken together from the node,
* in common mode, by an injection pair a side (R4). Loop gain by
* Middlebrook's double injection as Tian gives it, a voltage run and a
* current run:
*   Tv = -(v_s + 1)/v_s,  Ti = -i_x/(1 + i_x),  T = (Tv Ti - 1)/(Tv + Ti + 2)
* with v_s the sense side of the break and i_x the current through the
* voltage source. The sense side (four cells' gates and wiring on node 1)
* is a few percent of the node's capacitance, so the voltage run alone
* reads the margin high. Each node has its own lwt_bias and lwt_dac7 at
* .param code.
.param code=127
.param mode=0
.include cells/lwt_lpf3.spice
.include cells/lwt_gm.spice
.include cells/lwt_bias.spice
.include cells/lwt_dac7.spice

.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vt0 s0 0 {vdd*b0}
Vt1 s1 0 {vdd*b1}
Vt2 s2 0 {vdd*b2}
Vt3 s3 0 {vdd*b3}
Vt4 s4 0 {vdd*b4}
Vt5 s5 0 {vdd*b5}
Vt6 s6 0 {vdd*b6}
Rt0 s0 tune0 1k
Rt1 s1 tune1 1k
Rt2 s2 tune2 1k
Rt3 s3 tune3 1k
Rt4 s4 tune4 1k
Rt5 s5 tune5 1k
Rt6 s6 tune6 1k

* a cell's itune / ibias diode, for the bias outputs a node does not use
.subckt ld_t d vss
XD d d vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 ad=3.5 as=3.5 pd=25 ps=25
.ends
.subckt ld_b d vss
XD d d vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
.ends
* the ladder nodes' capacitors and wire loads (node capacitors from
* cells/lwt_lpf3.spice)
.subckt node1c p n vss
Xc p n vss lwt_node1
Cwp p vss 30f
Cwn n vss 30f
.ends
.subckt node2c p n vss
Xc p n vss lwt_node2
Cwp p vss 30f
Cwn n vss 30f
.ends
.subckt node3c p n vss
Cwp p vss 30f
Cwn n vss 30f
Clp p vss 1p
Cln n vss 1p
.ends

* ---- node 1: bias ----
Iref1 vdd iref1 10u
Xdac1 tune0 tune1 tune2 tune3 tune4 tune5 tune6 iunit1 idac1 vdd vss lwt_dac7
Xbias1 iref1 iunit1 idac1 vcm1 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t1_8
+ b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b1_7 b1_8 vdd vss lwt_bias
XLT1_6 t1_6 vss ld_t
XLB1_6 b1_6 vss ld_b
XLT1_7 t1_7 vss ld_t
XLB1_7 b1_7 vss ld_b
XLT1_8 t1_8 vss ld_t
XLB1_8 b1_8 vss ld_b
* inputs from elsewhere: on vcm through 500 ohm
Rhp1 vcm1 h1p 500
Rhn1 vcm1 h1n 500
* node 1 and its broken sense inputs (common-mode injection, both sides)
Xn1 n1p n1n vss node1c
Vi1p n1p s1p dc 0 ac {1-mode}
Vi1n n1n s1n dc 0 ac {1-mode}
Ii1p vss s1p dc 0 ac {mode}
Ii1n vss s1n dc 0 ac {mode}
Xgin1 h1p h1n n1p n1n s1p s1n vcm1 t1_1 b1_1 vdd vss lwt_gm
Xgin2 h1p h1n n1p n1n s1p s1n vcm1 t1_2 b1_2 vdd vss lwt_gm
Xgs   n1n n1p n1p n1n s1p s1n vcm1 t1_3 b1_3 vdd vss lwt_gm
Xg21  h1n h1p n1p n1n s1p s1n vcm1 t1_4 b1_4 vdd vss lwt_gm
* driven: G12, its outputs on a node-2 capacitor
Xg12  n1p n1n d1p d1n d1p d1n vcm1 t1_5 b1_5 vdd vss lwt_gm
Xd1 d1p d1n vss node2c

* ---- node 2: bias ----
Iref2 vdd iref2 10u
Xdac2 tune0 tune1 tune2 tune3 tune4 tune5 tune6 iunit2 idac2 vdd vss lwt_dac7
Xbias2 iref2 iunit2 idac2 vcm2 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t2_7 t2_8
+ b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 b2_7 b2_8 vdd vss lwt_bias
XLT2_5 t2_5 vss ld_t
XLB2_5 b2_5 vss ld_b
XLT2_6 t2_6 vss ld_t
XLB2_6 b2_6 vss ld_b
XLT2_7 t2_7 vss ld_t
XLB2_7 b2_7 vss ld_b
XLT2_8 t2_8 vss ld_t
XLB2_8 b2_8 vss ld_b
* inputs from elsewhere: on vcm through 500 ohm
Rhp2 vcm2 h2p 500
Rhn2 vcm2 h2n 500
* node 2
Xn2 n2p n2n vss node2c
Vi2p n2p s2p dc 0 ac {1-mode}
Vi2n n2n s2n dc 0 ac {1-mode}
Ii2p vss s2p dc 0 ac {mode}
Ii2n vss s2n dc 0 ac {mode}
Xg12b h2p h2n n2p n2n s2p s2n vcm2 t2_1 b2_1 vdd vss lwt_gm
Xg32b h2n h2p n2p n2n s2p s2n vcm2 t2_2 b2_2 vdd vss lwt_gm
* driven: G21 (outputs on a node-1 capacitor), G23 (on a node-3 capacitor)
Xg21b n2n n2p d2p d2n d2p d2n vcm2 t2_3 b2_3 vdd vss lwt_gm
Xd2 d2p d2n vss node1c
Xg23b n2p n2n e2p e2n e2p e2n vcm2 t2_4 b2_4 vdd vss lwt_gm
Xe2 e2p e2n vss node3c

* ---- node 3: bias ----
Iref3 vdd iref3 10u
Xdac3 tune0 tune1 tune2 tune3 tune4 tune5 tune6 iunit3 idac3 vdd vss lwt_dac7
Xbias3 iref3 iunit3 idac3 vcm3 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 t3_7 t3_8
+ b3_1 b3_2 b3_3 b3_4 b3_5 b3_6 b3_7 b3_8 vdd vss lwt_bias
XLT3_4 t3_4 vss ld_t
XLB3_4 b3_4 vss ld_b
XLT3_5 t3_5 vss ld_t
XLB3_5 b3_5 vss ld_b
XLT3_6 t3_6 vss ld_t
XLB3_6 b3_6 vss ld_b
XLT3_7 t3_7 vss ld_t
XLB3_7 b3_7 vss ld_b
XLT3_8 t3_8 vss ld_t
XLB3_8 b3_8 vss ld_b
* inputs from elsewhere: on vcm through 500 ohm
Rhp3 vcm3 h3p 500
Rhn3 vcm3 h3n 500
* node 3
Xn3 n3p n3n vss node3c
Vi3p n3p s3p dc 0 ac {1-mode}
Vi3n n3n s3n dc 0 ac {1-mode}
Ii3p vss s3p dc 0 ac {mode}
Ii3n vss s3n dc 0 ac {mode}
Xg23c h3p h3n n3p n3n s3p s3n vcm3 t3_1 b3_1 vdd vss lwt_gm
Xglc  n3n n3p n3p n3n s3p s3n vcm3 t3_2 b3_2 vdd vss lwt_gm
* driven: G32, its outputs on a node-2 capacitor
Xg32c n3n n3p d3p d3n d3p d3n vcm3 t3_3 b3_3 vdd vss lwt_gm
Xd3 d3p d3n vss node2c

.control
save v(s1p) v(s2p) v(s3p) i(vi1p) i(vi2p) i(vi3p)
op
* ac1: voltage injection, ac2: current injection
alterparam mode=0
reset
ac dec 40 1e3 2e9
alterparam mode=1
reset
ac dec 40 1e3 2e9
let tv1 = -(ac1.v(s1p)+1)/ac1.v(s1p)
let tv2 = -(ac1.v(s2p)+1)/ac1.v(s2p)
let tv3 = -(ac1.v(s3p)+1)/ac1.v(s3p)
let ti1 = -i(vi1p)/(1+i(vi1p))
let ti2 = -i(vi2p)/(1+i(vi2p))
let ti3 = -i(vi3p)/(1+i(vi3p))
let t1 = (tv1*ti1-1)/(tv1+ti1+2)
let t2 = (tv2*ti2-1)/(tv2+ti2+2)
let t3 = (tv3*ti3-1)/(tv3+ti3+2)
let t1db = db(t1)
let t2db = db(t2)
let t3db = db(t3)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
let t3ph = 180/pi*cph(t3)
meas ac ugf1_hz when t1db=0 fall=1
meas ac ugf2_hz when t2db=0 fall=1
meas ac ugf3_hz when t3db=0 fall=1
meas ac ph1 find t1ph at=ugf1_hz
meas ac ph2 find t2ph at=ugf2_hz
meas ac ph3 find t3ph at=ugf3_hz
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let pm3 = 180 + ph3
let pm = min(pm1, min(pm2, pm3))
echo "pm1_deg = $&pm1"
echo "pm2_deg = $&pm2"
echo "pm3_deg = $&pm3"
echo "pm_deg = $&pm"
.endc
.end
