* core_loop: loop gain of the V-I core of one lwt_gm, both loops at once
*
* One transconductor built from its own blocks (lwt_vicore, lwt_mult,
* lwt_cmfb: the same three that make lwt_gm) with the two amplifier
* outputs broken from the quad's gates by injection sources, both loops
* together (second review, case 2): first differentially (+1/-1), then in
* common mode (+1/+1). Loop gain by Middlebrook's double injection as Tian
* gives it: a voltage run and a current run per mode,
*   Tv = -(v_x + 1)/v_x,  Ti = -i_x/(1 + i_x),  T = (Tv Ti - 1)/(Tv + Ti + 2)
* with v_x the gate side of the break and i_x the current through the
* voltage source. The cell sits on node 1 as in the ladder: node 1's MIM
* (cells/lwt_lpf3.spice), the outputs of three more cells and the inputs
* of two, with its CMFB sensing its own outputs; inputs on vcm through
* 500 ohm; itune and ibias from lwt_bias and lwt_dac7 at .param code, the
* two outputs of lwt_bias that no cell here uses loaded as the filter
* loads them (nfet diodes of the cells' sizes).
* Figures:
*   pm_deg         the smaller phase margin of the two modes (the row)
*   pm_dm_deg, pm_cm_deg, ugf_hz (differential), ugf_cm_hz
*   phase_err_deg  lag of Gm(jw), outputs held at vcm, at 20 MHz (the
*                  specification's full-code cutoff) against its phase at
*                  100 kHz: the cell's excess phase (R5), lead resistor not
*                  included
*   tail_vds_v     V_DS of the quad's 2 I_t tail, an nfet (R9: at least 0.2 V)
*   amp_out_v      core amplifier output, the quad's gate level (R9)
.param code=127
.param mode=0 cm=0 hold=0
.include cells/lwt_lpf3.spice
* the cell under test is built from lwt_gm's three block files, which
* signoff does not supply unless lwt_gm itself is instantiated
.include cells/lwt_vicore.spice
.include cells/lwt_mult.spice
.include cells/lwt_cmfb.spice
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
Iref vdd iref 10u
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

Xdac tune0 tune1 tune2 tune3 tune4 tune5 tune6 iunit idac vdd vss lwt_dac7
Xbias iref iunit idac vcm it1 it2 it3 it4 it5 it6 it7 it8
+ ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss lwt_bias
* the two unused outputs' loads: a cell's itune and ibias diodes
.subckt ld_t d vss
XD d d vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 ad=3.5 as=3.5 pd=25 ps=25
.ends
.subckt ld_b d vss
XD d d vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
.ends
XLT7 it7 vss ld_t
XLT8 it8 vss ld_t
XLB7 ib7 vss ld_b
XLB8 ib8 vss ld_b

* the cell under test, inputs on vcm through 500 ohm
Vip ips vcm dc 0 ac {0.5*hold}
Vin ins vcm dc 0 ac {-0.5*hold}
Rip ips inp 500
Rin ins inn 500
Xcore inp inn x1 x2 ga1 ga2 ib1 it1 vbp vcas vdd vss lwt_vicore
Xmult g1 g2 x1 x2 outp outn it1 vbp vcas vdd vss lwt_mult
Xcmfb outp outn outp outn vcm it1 vbp vdd vss lwt_cmfb
* injection: both loops at once, differential (cm=0) or common mode (cm=1)
Vi1 ga1 g1 dc 0 ac {(1-mode)*(1-hold)}
Vi2 ga2 g2 dc 0 ac {(1-mode)*(1-hold)*(2*cm-1)}
Ii1 vss g1 dc 0 ac {mode}
Ii2 vss g2 dc 0 ac {mode*(2*cm-1)}
* node 1's other cells: three outputs on the node (inputs on vcm through
* 500 ohm), and two cells whose inputs the node drives (their outputs on
* node 2's capacitor)
Rn ins2 vcm 500
Xn1 ins2 ins2 op on op on vcm it2 ib2 vdd vss lwt_gm
Xn2 ins2 ins2 op on op on vcm it3 ib3 vdd vss lwt_gm
Xn3 ins2 ins2 op on op on vcm it4 ib4 vdd vss lwt_gm
Xd1 op on d1p d1n d1p d1n vcm it5 ib5 vdd vss lwt_gm
Xd2 op on d1p d1n d1p d1n vcm it6 ib6 vdd vss lwt_gm
Xdload d1p d1n vss lwt_node2
* output load: node 1's MIM a side (cells/lwt_lpf3.spice);
* with hold=1 the outputs are held at vcm for the Gm run instead
Vop outp op dc 0
Von outn on dc 0
* (a unity buffer of vcm holds them, so that the cell's output current
* does not load the vcm pin's 25 kOhm)
Ehold oh vss vcm vss 1
Rhp op oh {1e12-hold*(1e12-1e-3)}
Rhn on oh {1e12-hold*(1e12-1e-3)}
Xload op on vss lwt_node1

.control
op
let vds = v(xmult.s2)
echo "tail_vds_v = $&vds"
echo "amp_out_v = $&v(ga1)"
* ac1..ac4: (dm, voltage) (dm, current) (cm, voltage) (cm, current)
alterparam cm=0
alterparam mode=0
reset
ac dec 40 1e5 2e9
alterparam mode=1
reset
ac dec 40 1e5 2e9
alterparam cm=1
alterparam mode=0
reset
ac dec 40 1e5 2e9
alterparam mode=1
reset
ac dec 40 1e5 2e9
let tvd = -(ac1.v(g1)+1)/ac1.v(g1)
let tid = -ac2.i(vi1)/(1+ac2.i(vi1))
let td = (tvd*tid-1)/(tvd+tid+2)
let tvc = -(ac3.v(g1)+1)/ac3.v(g1)
let tic = -i(vi1)/(1+i(vi1))
let tc = (tvc*tic-1)/(tvc+tic+2)
let tddb = db(td)
let tdph = 180/pi*cph(td)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac ugf_hz when tddb=0 fall=1
meas ac phd find tdph at=ugf_hz
meas ac ugf_cm_hz when tcdb=0 fall=1
meas ac phc find tcph at=ugf_cm_hz
let pmd = 180 + phd
let pmc = 180 + phc
let pm = min(pmd, pmc)
echo "pm_dm_deg = $&pmd"
echo "pm_cm_deg = $&pmc"
echo "pm_deg = $&pm"
* Gm run: loops closed, outputs held at vcm, inputs +-0.5 V ac through 500 ohm
alterparam mode=0
alterparam cm=0
alterparam hold=1
reset
ac dec 40 1e5 1e9
let gm = (i(vop)-i(von))/v(inp,inn)
let gph = 180/pi*cph(gm)
meas ac ph0 find gph at=1e5
meas ac ph20 find gph at=20e6
let perr = ph0 - ph20
echo "phase_err_deg = $&perr"
.endc
.end
