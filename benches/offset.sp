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

* input through the mixer's 500 ohm a side, zero differential in dc;
* 1 V differential in ac for the gain
Vinp sp vcm dc 0 ac 0.5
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
* operating point: a 50 us transient from rest, then Newton and gmin search
* Newton alone does not converge here (doc/notes/offset-op.md).
set tries = 0
set held = 0
while $held = 0
  if $tries = 0
    optran 0 0 0 50n 50u 0
  else
    optran 1 1 1 50n 50u 0
  end
* equilibrium: held for 200 ns from the operating point
  tran 2n 200n
  let vod0 = v(outp)[0] - v(outn)[0]
  let vocm = (v(outp)[0] + v(outn)[0])/2
  let idd_op_ma = -i(vdd)[0]*1000
  let cm_err_mv = abs(vocm - v(vcm)[0])*1000
  let dvod_mv = vecmax(abs(v(outp) - v(outn) - vod0))*1000
  let dvcm_mv = vecmax(abs((v(outp) + v(outn))/2 - vocm))*1000
  print vod0 vocm cm_err_mv idd_op_ma dvod_mv dvcm_mv
* A false or stuck solution draws a current outside 0.1-20 mA, loses the
* output common mode, or drifts.
  let sane = (idd_op_ma gt 0.1) and (idd_op_ma lt 20) and (cm_err_mv lt 50)
  let ok = sane and (dvod_mv lt 0.05) and (dvcm_mv lt 1)
  set tranplot = $curplot
  if ok = 1
    set held = 1
  else
    echo "offset: try $tries: supply current, output common mode or hold out of range"
  end
  let tries_n = $tries + 1
  set tries = "$&tries_n"
  if $tries = 2
    break
  end
end
if $held = 0
  echo "offset: op_converged = 0: no held operating point in two tries"
  let vod = {$tranplot}.vod0
  let op_converged = {$tranplot}.ok
  print vod op_converged > offset.txt
else
* differential gain at 10 Hz, small signal about the same operating point
  ac lin 1 10 10
  let gain = real(v(outp) - v(outn))
  let gain_im = imag(v(outp) - v(outn))
  let vod = {$tranplot}.vod0
  let op_converged = {$tranplot}.ok
  print gain_im
  print vod gain op_converged
  print vod gain op_converged > offset.txt
end
.endc
.end
