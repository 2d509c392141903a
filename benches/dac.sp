* dac: lwt_bias and lwt_dac7 into models of the cells' bias lines

.param code=127

* cells (signoff drops these copies and supplies its own)
.include cells/lwt_dac7.spice
.include cells/lwt_bias.spice

* code bits
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}

* sources
* Every source has a dc value for the operating point and a 1 us ramp from 0 V
* for the start-up transient.
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
* The loads' legs and sinks have supplies of their own (vld, vod), so that
* idd_bias_ua is the blocks' current alone.
Vld vld 0 dc {vdd} pwl(0 0 1u {vdd})
Vod vod 0 dc 0.6 pwl(0 0 1u 0.6)
* the code as a node, for the figures
Vcode ncode 0 {code}
Rcode ncode 0 1meg
Vss vss 0 0
Iref vdd iref 10u

* code pins
Vt0 s0 0 dc {vdd*b0} pwl(0 0 1u {vdd*b0})
Vt1 s1 0 dc {vdd*b1} pwl(0 0 1u {vdd*b1})
Vt2 s2 0 dc {vdd*b2} pwl(0 0 1u {vdd*b2})
Vt3 s3 0 dc {vdd*b3} pwl(0 0 1u {vdd*b3})
Vt4 s4 0 dc {vdd*b4} pwl(0 0 1u {vdd*b4})
Vt5 s5 0 dc {vdd*b5} pwl(0 0 1u {vdd*b5})
Vt6 s6 0 dc {vdd*b6} pwl(0 0 1u {vdd*b6})
Rt0 s0 tune0 1k
Rt1 s1 tune1 1k
Rt2 s2 tune2 1k
Rt3 s3 tune3 1k
Rt4 s4 tune4 1k
Rt5 s5 tune5 1k
Rt6 s6 tune6 1k

* device under test
XDAC tune0 tune1 tune2 tune3 tune4 tune5 tune6 iunit idacd vdd vss lwt_dac7
* ammeter on the DAC output
Vmd idac idacd 0
XBIAS iref iunit idac vcm it1 it2 it3 it4 it5 it6 it7 it8
+ ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd vss lwt_bias

* load, one lwt_gm's itune line (lwt_mult's diode and its leg into the
* pfet diode through Vl; the quad's tail, the two core amplifiers' tails,
* the cascode-gate branch and the two CMFB tails as sinks; pin current
* through Vm)
.subckt load_t in vod vld vss
Vm in d 0
XD d d vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 ad=3.5 as=3.5 pd=25 ps=25
XT vod d vss vss sky130_fd_pr__nfet_01v8 W=229 L=0.5 nf=8 ad=28 as=33 pd=215 ps=250
XA1 vod d vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=4 ad=6.8 as=8.5 pd=54 ps=68
XA2 vod d vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=4 ad=6.8 as=8.5 pd=54 ps=68
XB3 vod d vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 ad=3.5 as=3.5 pd=25 ps=25
XTA vod d vss vss sky130_fd_pr__nfet_01v8 W=18.75 L=0.5 ad=5.4 as=5.4 pd=38 ps=38
XTB vod d vss vss sky130_fd_pr__nfet_01v8 W=18.75 L=0.5 ad=5.4 as=5.4 pd=38 ps=38
XL pl d vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 ad=3.5 as=3.5 pd=25 ps=25
Vl pd pl 0
XP pd pd vld vld sky130_fd_pr__pfet_01v8 W=13.6 L=2 ad=3.9 as=3.9 pd=28 ps=28
Cw d vss 20f
.ends load_t
* load, one lwt_vicore's ibias line (diode, the pfet line's leg through
* Vl, the cascode-gate branch and the two amplifiers' fixed tail shares)
.subckt load_b in vod vss
Vm in d 0
XD d d vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XL pl d vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
Vl vod pl 0
XC1 vod d vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XF1 vod d vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.3 as=2.3 pd=17 ps=17
XF2 vod d vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.3 as=2.3 pd=17 ps=17
Cw d vss 20f
.ends load_b
* cell 1's load through a level shift (0 V except in the compliance sweep)
Vsh it1 it1s 0
XLT1 it1s vod vld vss load_t
XLT2 it2 vod vld vss load_t
XLT3 it3 vod vld vss load_t
XLT4 it4 vod vld vss load_t
XLT5 it5 vod vld vss load_t
XLT6 it6 vod vld vss load_t
XLT7 it7 vod vld vss load_t
XLT8 it8 vod vld vss load_t
XLB1 ib1 vod vss load_b
XLB2 ib2 vod vss load_b
XLB3 ib3 vod vss load_b
XLB4 ib4 vod vss load_b
XLB5 ib5 vod vss load_b
XLB6 ib6 vod vss load_b
XLB7 ib7 vod vss load_b
XLB8 ib8 vod vss load_b

* analysis
.control
save v(vdd) v(ncode) v(it1) v(vcm) v(idac) v(iunit) i(vdd) i(vmd)
save i(v.xlt1.vm) i(v.xlt2.vm) i(v.xlt3.vm) i(v.xlt4.vm) i(v.xlt5.vm) i(v.xlt6.vm) i(v.xlt7.vm) i(v.xlt8.vm)
save i(v.xlb1.vm) i(v.xlb2.vm) i(v.xlb3.vm) i(v.xlb4.vm) i(v.xlb5.vm) i(v.xlb6.vm) i(v.xlb7.vm) i(v.xlb8.vm)
save i(v.xlt1.vl) i(v.xlt2.vl) i(v.xlt3.vl) i(v.xlt4.vl) i(v.xlt5.vl) i(v.xlt6.vl) i(v.xlt7.vl) i(v.xlt8.vl)
save i(v.xlb1.vl) i(v.xlb2.vl) i(v.xlb3.vl) i(v.xlb4.vl) i(v.xlb5.vl) i(v.xlb6.vl) i(v.xlb7.vl) i(v.xlb8.vl)
save @m.xbias.xmtc1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xmtc2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xbias.xmtc3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xmtc4.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xbias.xmtc5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xmtc6.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xbias.xmtc7.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xmtc8.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xbias.xmpb1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmpb2.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xmpb3.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmpb4.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xmpb5.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmpb6.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xmpb7.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmpb8.msky130_fd_pr__pfet_01v8[id]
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

* start-up
* The operating-point values are kept as vectors of the op plot, which the
* transient's plot reads by name.
set opplot = $curplot
let vdd90 = 0.9*v(vdd)
let fpin = vector(16)
let fsrc = vector(16)
let fcell = vector(16)
foreach k 1 2 3 4 5 6 7 8
  let j = $k - 1
  let fpin[j] = i(v.xlt{$k}.vm)
  let fpin[j+8] = i(v.xlb{$k}.vm)
  let fsrc[j] = @m.xbias.xmtc{$k}.msky130_fd_pr__pfet_01v8_lvt[id]
  let fsrc[j+8] = @m.xbias.xmpb{$k}.msky130_fd_pr__pfet_01v8[id]
  let fcell[j] = i(v.xlt{$k}.vl)
  let fcell[j+8] = i(v.xlb{$k}.vl)
end

tran 2n 4u 0 5n uic
let fpin = {$opplot}.fpin
let fsrc = {$opplot}.fsrc
let fcell = {$opplot}.fcell
let vdd90 = {$opplot}.vdd90
meas tran t90 when v(vdd)=vdd90 rise=1
let n = length(time)
let ix = vector(n)
* per signal: the last sample beyond 1% of its operating-point value; the
* settling time is the next sample's time from t90, or 1 ms (printed 1000)
* if the signal is still beyond 1% at the end of the run
let st_pin = vector(16)
let st_src = vector(16)
let st_cell = vector(16)
foreach k 1 2 3 4 5 6 7 8
  let j = $k - 1
  let bad = abs(i(v.xlt{$k}.vm)/fpin[j] - 1) gt 0.01
  let lb = vecmax(bad*ix)
  let lc = lb lt n-1 ? lb+1 : n-1
  let st_pin[j] = lb lt n-1 ? time[lc] - t90 : 1e-3
  let bad = abs(i(v.xlb{$k}.vm)/fpin[j+8] - 1) gt 0.01
  let lb = vecmax(bad*ix)
  let lc = lb lt n-1 ? lb+1 : n-1
  let st_pin[j+8] = lb lt n-1 ? time[lc] - t90 : 1e-3
  let bad = abs(@m.xbias.xmtc{$k}.msky130_fd_pr__pfet_01v8_lvt[id]/fsrc[j] - 1) gt 0.01
  let lb = vecmax(bad*ix)
  let lc = lb lt n-1 ? lb+1 : n-1
  let st_src[j] = lb lt n-1 ? time[lc] - t90 : 1e-3
  let bad = abs(@m.xbias.xmpb{$k}.msky130_fd_pr__pfet_01v8[id]/fsrc[j+8] - 1) gt 0.01
  let lb = vecmax(bad*ix)
  let lc = lb lt n-1 ? lb+1 : n-1
  let st_src[j+8] = lb lt n-1 ? time[lc] - t90 : 1e-3
  let bad = abs(i(v.xlt{$k}.vl)/fcell[j] - 1) gt 0.01
  let lb = vecmax(bad*ix)
  let lc = lb lt n-1 ? lb+1 : n-1
  let st_cell[j] = lb lt n-1 ? time[lc] - t90 : 1e-3
  let bad = abs(i(v.xlb{$k}.vl)/fcell[j+8] - 1) gt 0.01
  let lb = vecmax(bad*ix)
  let lc = lb lt n-1 ? lb+1 : n-1
  let st_cell[j+8] = lb lt n-1 ? time[lc] - t90 : 1e-3
end
let settle_bias_us = vecmax(st_pin)*1e6
let settle_src_us = vecmax(st_src)*1e6
let settle_cell_us = vecmax(st_cell)*1e6
print settle_bias_us settle_src_us settle_cell_us

* compliance
* The level shift in cell 1's load moves its itune pin from 0.3 V to 1.0 V.
dc vsh -0.8 0.8 0.01
meas dc it1_0 find i(v.xlt1.vm) at=0
meas dc it1_lo find i(v.xlt1.vm) when v(it1)=0.3
meas dc it1_hi find i(v.xlt1.vm) when v(it1)=1.0
let itune_0v3_pct = 100*(it1_lo/it1_0 - 1)
let itune_1v0_pct = 100*(it1_hi/it1_0 - 1)
print itune_0v3_pct itune_1v0_pct

* code sweep of the DAC current (same mismatch sample)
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
