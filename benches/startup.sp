* startup: whole filter lwt_lpf3, power-up from all nodes at 0 V, at .param code
*
* vdd ramps 0 -> {vdd} in 1 us (a real edge) and stays; the code pins ramp
* with it (logic levels 0/vdd through 1 kOhm); iref is a 10 uA source from
* the vdd rail that is on from t = 0, so the reference pushes current while
* the rail is still low (second review, case 4.1). Every node starts at
* 0 V (uic): the ladder, the bias lines and vcm must come up by themselves.
* Zero differential input: the sources on vcm through 500 ohm per side are
* at 0 V. Outputs loaded by the PGA's 1 pF per side.
* tstop 25 us: past the 20 us limit, so a slow start reads as missed.
* Figures:
*   settle_us      from vdd reaching 90 % until outp and outn both stay
*                  within 10 mV of their values at tstop (post: measure.settle);
*                  if either output ends more than 50 mV from vcm, the
*                  filter has not come up, and the figure is the whole run
*                  after the 90 % point (24.1 us: missed)
*   idd_ma         supply current from vdd (iref included), mean over the
*                  last 1 us, mA; printed only if both outputs end within
*                  50 mV of vcm (idle current of a filter that came up: a
*                  dead one draws less and would pass the row)
*   out_cm_err_mv  |(outp + outn)/2 - vcm| at tstop, mV
*   vcm_v          the vcm pin at tstop, V
.param code=127
.include cells/lwt_lpf3.spice
* its blocks: signoff supplies the cells (lwt_gm with its three block files,
* lwt_bias, lwt_dac7) and drops these copies
.include cells/lwt_gm.spice
.include cells/lwt_bias.spice
.include cells/lwt_dac7.spice

* code bits from the code parameter: bit k = floor(code/2^k) mod 2
.param b0={code-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}

Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Iref vdd iref 10u

Vt0 s0 0 pwl(0 0 1u {vdd*b0})
Vt1 s1 0 pwl(0 0 1u {vdd*b1})
Vt2 s2 0 pwl(0 0 1u {vdd*b2})
Vt3 s3 0 pwl(0 0 1u {vdd*b3})
Vt4 s4 0 pwl(0 0 1u {vdd*b4})
Vt5 s5 0 pwl(0 0 1u {vdd*b5})
Vt6 s6 0 pwl(0 0 1u {vdd*b6})
Rt0 s0 tune0 1k
Rt1 s1 tune1 1k
Rt2 s2 tune2 1k
Rt3 s3 tune3 1k
Rt4 s4 tune4 1k
Rt5 s5 tune5 1k
Rt6 s6 tune6 1k

* input: zero differential, two sources on vcm through 500 ohm per side
Vinp sp vcm dc 0
Vinn sn vcm dc 0
Rsp sp inp 500
Rsn sn inn 500

XF inp inn outp outn vcm iref tune0 tune1 tune2 tune3 tune4 tune5 tune6 vdd vss lwt_lpf3

* PGA input, 1 pF per side
Clp outp vss 1p
Cln outn vss 1p

.control
save v(vdd) v(outp) v(outn) v(vcm) i(vdd)
tran 10n 25u uic
wrdata startup.txt v(vdd) v(outp) v(outn) v(vcm)
meas tran idd_avg avg i(vdd) from=24u to=25u
meas tran outp_end find v(outp) at=25u
meas tran outn_end find v(outn) at=25u
meas tran vcm_end find v(vcm) at=25u
let idd_ma = -idd_avg*1000
let vcm_v = vcm_end
let out_cm_err_mv = abs((outp_end + outn_end)/2 - vcm_end)*1000
print out_cm_err_mv vcm_v
let up = (abs(outp_end - vcm_end) lt 0.05) and (abs(outn_end - vcm_end) lt 0.05)
if up = 1
  print idd_ma
else
  echo "startup: an output ends more than 50 mV from vcm: the filter did not come up, no idle current"
end
.endc
.end
