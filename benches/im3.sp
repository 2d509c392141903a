* im3: whole filter, two-tone intermodulation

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

* input, two tones of 50 mV peak a side through the mixer's 500 ohm
V1p a1p vcm dc 0 sin(0 50m 8meg)
V2p sp a1p dc 0 sin(0 50m 9meg)
V1n a1n vcm dc 0 sin(0 -50m 8meg)
V2n sn a1n dc 0 sin(0 -50m 9meg)
Rsp sp inp 500
Rsn sn inn 500

* device under test
XF inp inn outp outn vcm iref tune0 tune1 tune2 tune3 tune4 tune5 tune6 vdd vss lwt_lpf3

* load (PGA input)
Clp outp vss 1p
Cln outn vss 1p

* analysis
.control
save v(outp) v(outn)
* The window starts at 0.5 us, when the slowest pole (under 20 ns at full code)
* has settled, and holds 2000 steps of 0.5 ns: 8 and 9 whole periods of the
* tones, 7 and 10 of the IM3 products. It ends one step before 1.5 us.
tran 0.5n 1.4995u 0.5u
linearize
set numdgt=15
wrdata im3.txt v(outp) v(outn)
.endc
.end
