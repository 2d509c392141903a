* gm_ac: Gm(jw) of the lwt_gm instance against lwt_gm built from its blocks
.param code=127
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

* supplies and code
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

* load a cell's itune and ibias diodes
.subckt ld_t d vss
XD d d vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 ad=3.5 as=3.5 pd=25 ps=25
.ends
.subckt ld_b d vss
XD d d vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
.ends

* bias one copy, the seven unused output pairs loaded as cells
.subckt gm_bias tune0 tune1 tune2 tune3 tune4 tune5 tune6 vcm itune ibias vdd vss
Iref vdd iref 10u
Xdac tune0 tune1 tune2 tune3 tune4 tune5 tune6 iunit idac vdd vss lwt_dac7
Xbias iref iunit idac vcm itune it2 it3 it4 it5 it6 it7 it8
+ ibias ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss lwt_bias
XLT2 it2 vss ld_t
XLT3 it3 vss ld_t
XLT4 it4 vss ld_t
XLT5 it5 vss ld_t
XLT6 it6 vss ld_t
XLT7 it7 vss ld_t
XLT8 it8 vss ld_t
XLB2 ib2 vss ld_b
XLB3 ib3 vss ld_b
XLB4 ib4 vss ld_b
XLB5 ib5 vss ld_b
XLB6 ib6 vss ld_b
XLB7 ib7 vss ld_b
XLB8 ib8 vss ld_b
.ends

* drive one copy and hold its outputs
* The buffer keeps the output current off the vcm pin's 25 kOhm.
.subckt gm_fixture inp inn outp outn vcm vdd vss
Vip ips vcm dc 0 ac 0.5
Vin ins vcm dc 0 ac -0.5
Rip ips inp 500
Rin ins inn 500
Ehold oh vss vcm vss 1
Vop outp oh dc 0
Von outn oh dc 0
.ends

* copy built from the blocks, as cells/lwt_gm.spice builds lwt_gm
* Keep the two MIMs equal to lwt_gm's feed-forward capacitors (core_loop
* leaves them out). On the schematic both copies then read alike, with
* dphase_deg and dgm_pct 0, and a copy that drifts from lwt_gm shows there.
.subckt gm_blocks inp inn outp outn cmsp cmsn vcm itune ibias vdd vss
Xcore inp inn x1 x2 g1 g2 ibias itune vbp vcas vdd vss lwt_vicore
Xmult g1 g2 x1 x2 outp outn itune vbp vcas vdd vss lwt_mult
Xcmfb outp outn cmsp cmsn vcm itune vbp vdd vss lwt_cmfb
XCF1 inn g1 sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5
XCF2 inp g2 sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5
.ends

* lwt_gm instance (extracted once drawn), sense inputs on its held outputs
Xbe tune0 tune1 tune2 tune3 tune4 tune5 tune6 vcme ite ibe vdd vss gm_bias
Xfe inpe inne outpe outne vcme vdd vss gm_fixture
Xext inpe inne outpe outne outpe outne vcme ite ibe vdd vss lwt_gm

* block copy (schematic)
Xbs tune0 tune1 tune2 tune3 tune4 tune5 tune6 vcms its ibs vdd vss gm_bias
Xfs inps inns outps outns vcms vdd vss gm_fixture
Xsch inps inns outps outns outps outns vcms its ibs vdd vss gm_blocks

.control
save v(inpe) v(inne) v(inps) v(inns) i(v.xfe.vop) i(v.xfe.von) i(v.xfs.vop) i(v.xfs.von)
op
ac dec 40 1e5 2e8

* form Gm of each copy
let gme = (i(v.xfe.vop)-i(v.xfe.von))/v(inpe,inne)
let gms = (i(v.xfs.vop)-i(v.xfs.von))/v(inps,inns)
let gedb = db(gme)
let gsdb = db(gms)
let geph = 180/pi*cph(gme)
let gsph = 180/pi*cph(gms)

* measure phase at 20 MHz against 100 kHz
meas ac pe0 find geph at=1e5
meas ac pe20 find geph at=20e6
meas ac ps0 find gsph at=1e5
meas ac ps20 find gsph at=20e6
let phe = pe20 - pe0
let phs = ps20 - ps0
let dph = phe - phs
echo "phase_ext_deg = $&phe"
echo "phase_sch_deg = $&phs"
echo "dphase_deg = $&dph"

* measure peaking above the 100 kHz value
let pke = vecmax(gedb) - gedb[0]
let pks = vecmax(gsdb) - gsdb[0]
echo "peak_ext_db = $&pke"
echo "peak_sch_db = $&pks"
let dpk = pke - pks
echo "dpeak_db = $&dpk"

* compare |Gm| at 100 kHz
let dgm = 100*(mag(gme[0]) - mag(gms[0]))/mag(gms[0])
echo "dgm_pct = $&dgm"
.endc
.end
