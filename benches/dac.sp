* dac: lwt_bias + lwt_dac7, tune and bias currents into Gm-cell loads at .param code
*
* vdd from {vdd}; iref 10 uA pushed into lwt_bias from the vdd rail; the code
* pins driven from sources through 1 kOhm; each itune output loaded by the
* Gm cell's itune diode (lwt_mult: nfet_01v8 W=33 L=8.5) and each ibias
* output by its ibias diode (lwt_vicore: nfet_01v8 W=4.6 L=2), each through
* a 0 V ammeter. Figures:
*   itune_ua          cell 1's itune current at the code
*   itune_err_pct     its error against (code+1) x 0.1 uA
*   itune_spread_pct  (max - min)/mean over the eight cells
*   ibias_ua          cell 1's ibias current; ibias_spread_pct over the eight
*   vcm_v             the common-mode reference
*   idac_ua, idac_v   the DAC current and its pin level
*   idd_bias_ua       all current from vdd: iref, the blocks and their outputs
*   itune_pin_v       cell 1's itune pin level
*   itune_0v3_pct, itune_1v0_pct  cell 1's current with its pin moved to
*                     0.3 V and 1.0 V, against its own diode level
*   idac_ua_c0 ... idac_ua_c127, dnl_63_64_lsb: a short code sweep
.param code=127
.include cells/lwt_dac7.spice
.include cells/lwt_bias.spice

* code bits from the code parameter
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}

Vdd vdd 0 {vdd}
* the code as a node, for the figures
Vcode ncode 0 {code}
Rcode ncode 0 1meg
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

XDAC tune0 tune1 tune2 tune3 tune4 tune5 tune6 iunit idacd vdd vss lwt_dac7
* ammeter on the DAC output
Vmd idac idacd 0
XBIAS iref iunit idac vcm it1 it2 it3 it4 it5 it6 it7 it8
+ ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss lwt_bias

* Gm-cell loads, each through an ammeter
.subckt load_t in vss
Vm in d 0
XD d d vss vss sky130_fd_pr__nfet_01v8 W=33 L=8.5 ad=9.6 as=9.6 pd=66.6 ps=66.6
.ends load_t
.subckt load_b in vss
Vm in d 0
XD d d vss vss sky130_fd_pr__nfet_01v8 W=4.6 L=2 ad=1.33 as=1.33 pd=10.4 ps=10.4
.ends load_b
* cell 1's load through a level shift (0 V except in the compliance sweep)
Vsh it1 it1s 0
XLT1 it1s vss load_t
XLT2 it2 vss load_t
XLT3 it3 vss load_t
XLT4 it4 vss load_t
XLT5 it5 vss load_t
XLT6 it6 vss load_t
XLT7 it7 vss load_t
XLT8 it8 vss load_t
XLB1 ib1 vss load_b
XLB2 ib2 vss load_b
XLB3 ib3 vss load_b
XLB4 ib4 vss load_b
XLB5 ib5 vss load_b
XLB6 ib6 vss load_b
XLB7 ib7 vss load_b
XLB8 ib8 vss load_b

.control
op
let it = vector(8)
let it[0] = i(v.xlt1.vm)
let it[1] = i(v.xlt2.vm)
let it[2] = i(v.xlt3.vm)
let it[3] = i(v.xlt4.vm)
let it[4] = i(v.xlt5.vm)
let it[5] = i(v.xlt6.vm)
let it[6] = i(v.xlt7.vm)
let it[7] = i(v.xlt8.vm)
let ib = vector(8)
let ib[0] = i(v.xlb1.vm)
let ib[1] = i(v.xlb2.vm)
let ib[2] = i(v.xlb3.vm)
let ib[3] = i(v.xlb4.vm)
let ib[4] = i(v.xlb5.vm)
let ib[5] = i(v.xlb6.vm)
let ib[6] = i(v.xlb7.vm)
let ib[7] = i(v.xlb8.vm)
let itune_ua = it[0]*1e6
let itune_err_pct = 100*(it[0]/((v(ncode)+1)*0.1e-6) - 1)
let itune_spread_pct = 100*(vecmax(it) - vecmin(it))/mean(it)
let itune_pin_v = v(it1)
let ibias_ua = ib[0]*1e6
let ibias_spread_pct = 100*(vecmax(ib) - vecmin(ib))/mean(ib)
let vcm_v = v(vcm)
let idac_ua = i(vmd)*1e6
let idac_v = v(idac)
let idd_bias_ua = -i(vdd)*1e6
print itune_ua itune_err_pct itune_spread_pct itune_pin_v ibias_ua ibias_spread_pct vcm_v idac_ua idac_v idd_bias_ua

* compliance: cell 1's itune pin moved from 0.3 V to 1.0 V by the level
* shift in its load; its current against that at the diode's own level
dc vsh -0.8 0.8 0.01
meas dc it1_0 find i(v.xlt1.vm) at=0
meas dc it1_lo find i(v.xlt1.vm) when v(it1)=0.3
meas dc it1_hi find i(v.xlt1.vm) when v(it1)=1.0
let itune_0v3_pct = 100*(it1_lo/it1_0 - 1)
let itune_1v0_pct = 100*(it1_hi/it1_0 - 1)
print itune_0v3_pct itune_1v0_pct

* short code sweep of the DAC current (same mismatch sample)
foreach c 0 1 63 64 127
  alterparam code = $c
  reset
  op
  let idac_ua = i(vmd)*1e6
  set i$c = "$&idac_ua"
  echo "idac_ua_c$c = $&idac_ua"
end
let dnl_63_64_lsb = ($i64 - $i63)/(($i127 - $i0)/127) - 1
print dnl_63_64_lsb
.endc
.end
