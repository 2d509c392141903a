* startup: whole filter, power-up from 0 V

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
* iref is on from t = 0, so the reference pushes current while the rail is low.
Vdd vdd 0 pwl(0 0 1u {vdd})
Vss vss 0 0
Iref vdd iref 10u

* code pins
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

* input at zero through the mixer's 500 ohm a side
Vinp sp vcm dc 0
Vinn sn vcm dc 0
Rsp sp inp 500
Rsn sn inn 500

* device under test
XF inp inn outp outn vcm iref tune0 tune1 tune2 tune3 tune4 tune5 tune6 vdd vss lwt_lpf3

* load (PGA input)
Clp outp vss 1p
Cln outn vss 1p

* analysis
.control
save v(vdd) v(outp) v(outn) v(vcm) i(vdd)
* The run goes past the 20 us limit, so a slow start reads as missed.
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
* Print the idle current only from a filter that came up: a dead one draws
* less and would pass the row.
let up = (abs(outp_end - vcm_end) lt 0.05) and (abs(outn_end - vcm_end) lt 0.05)
if up = 1
  print idd_ma
else
  echo "startup: an output ends more than 50 mV from vcm: the filter did not come up, no idle current"
end
.endc
.end
