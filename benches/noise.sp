* noise: whole filter, input-referred noise at 2 MHz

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

* input through the mixer's 500 ohm a side
* Ideal buffers split Vin onto the two sides, so inoise_spectrum is referred to
* Vin and includes the noise of the two 500 ohm resistors.
Vin ctl 0 dc 0 ac 1
Ep sp vcm ctl 0 0.5
En sn vcm ctl 0 -0.5
Rsp sp inp 500
Rsn sn inn 500

* device under test
XF inp inn outp outn vcm iref tune0 tune1 tune2 tune3 tune4 tune5 tune6 vdd vss lwt_lpf3

* load (PGA input)
Clp outp vss 1p
Cln outn vss 1p

* analysis
* ngspice's noise analysis refuses the KLU solver that the configuration sets
.option sparse

.control
* density from 1.6 to 2.4 MHz, for the log
noise v(outp,outn) Vin lin 5 1.6meg 2.4meg
setplot noise1
let vn_nv = inoise_spectrum*1e9
print frequency vn_nv
* every source's density at 2 MHz, for benches/post/noise_top.py
* A one-point run makes a single spectral plot, in which frequency and
* inoise_spectrum are scalars.
noise v(outp,outn) Vin lin 1 2meg 2meg 1
print all > noise_2mhz.txt
if abs(frequency - 2e6) lt 1
  let vn_2mhz_nv = inoise_spectrum*1e9
  print vn_2mhz_nv
else
  echo "noise: the noise point is not at 2 MHz"
end
.endc
.end
