* function: whole filter, three-tone mask from power-up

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

* input, three tones of 12.5 mV peak a side through the mixer's 500 ohm
V1p a1p vcm dc 0 sin(0 12.5m 1meg)
V2p a2p a1p dc 0 sin(0 12.5m 10meg)
V3p sp a2p dc 0 sin(0 12.5m 150meg)
V1n a1n vcm dc 0 sin(0 -12.5m 1meg)
V2n a2n a1n dc 0 sin(0 -12.5m 10meg)
V3n sn a2n dc 0 sin(0 -12.5m 150meg)
Rsp sp inp 500
Rsn sn inn 500

* device under test
XF inp inn outp outn vcm iref tune0 tune1 tune2 tune3 tune4 tune5 tune6 vdd vss lwt_lpf3

* load (PGA input)
Clp outp vss 1p
Cln outn vss 1p

* analysis
.control
save v(sp) v(sn) v(outp) v(outn)
* The window follows 3 us of power-up and holds 2000 steps of 0.5 ns: 1, 10 and
* 150 whole periods. The 0.5 ns step is 13 points a period at 150 MHz, about
* 0.2 dB of trapezoidal error in the stopband. It ends one step before 4 us.
tran 0.5n 3.9995u 3u uic
linearize
set numdgt=15
wrdata function.txt v(sp) v(sn) v(outp) v(outn)
.endc
.end
