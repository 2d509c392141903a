* offset: whole filter, input-referred offset

.param code=127

* ladder
.include cells/lwt_lpf3.spice
* cells (signoff drops these copies and supplies its own)
.include cells/lwt_gm.spice
.include cells/lwt_bias.spice
.include cells/lwt_dac7.spice

* code bits
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}

* sources
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 10u

* code pins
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

* input through the mixer's 500 ohm a side (dc levels set below)
Vinp sp vcm dc 0
Einn sn vcm sp vcm -1
Rsp sp inp 500
Rsn sn inn 500

* device under test
XF inp inn outp outn vcm iref tune0 tune1 tune2 tune3 tune4 tune5 tune6 vdd vss lwt_lpf3

* load (PGA input)
Clp outp vss 1p
Cln outn vss 1p

* analysis
.control
save v(outp) v(outn) v(vcm) i(vdd)
* zero input and 1 mV either way, in one sweep
* Only the sweep's first point needs ngspice's full search, which on the
* extracted cells takes most of a run; the others start from their
* neighbour. When every method fails, ngspice falls back to a transient
* op, so the solution is checked below before its offset counts
* (op_converged).
dc Vinp -0.5m 0.5m 0.5m
strcmp nodc $curplot const
if $nodc = 0
  echo "offset: op failed: no operating point"
  quit 1
end
let vodx = v(outp) - v(outn)
let vod0 = vodx[1]
let vocm = (v(outp)[1] + v(outn)[1])/2
let idd_op_ma = -i(vdd)[1]*1000
let cm_err_mv = abs(vocm - v(vcm)[1])*1000
print vod0 vocm cm_err_mv idd_op_ma
* A false or stuck solution draws a current outside 0.1-20 mA or loses the
* output common mode.
let sane = (idd_op_ma gt 0.1) and (idd_op_ma lt 20) and (cm_err_mv lt 50)
if sane = 0
  echo "offset: op_converged = 0: supply current or output common mode out of range"
end
set opplot = $curplot
* equilibrium check
* A solution that only looks converged drifts in 200 ns from the operating point.
tran 2n 200n
let dvod_mv = vecmax(abs(v(outp) - v(outn) - {$opplot}.vod0))*1000
let dvcm_mv = vecmax(abs((v(outp) + v(outn))/2 - {$opplot}.vocm))*1000
print dvod_mv dvcm_mv
set tranplot = $curplot
let held = (dvod_mv lt 0.05) and (dvcm_mv lt 1)
if held = 0
  echo "offset: op_converged = 0: the operating point drifts in a transient"
end
* +1 mV and -1 mV differential
let gain = ({$opplot}.vodx[2] - {$opplot}.vodx[0])/2e-3
let vod = {$opplot}.vod0
let op_converged = {$opplot}.sane and {$tranplot}.held
print vod gain op_converged
print vod gain op_converged > offset.txt
.endc
.end
