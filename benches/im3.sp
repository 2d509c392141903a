* im3: whole filter lwt_lpf3, coherent two-tone intermodulation at .param code
*
* Two tones at f1 = 8 MHz and f2 = 9 MHz, each 200 mVpp differential: 50 mV
* peak per side per tone, in antiphase on the two sides, from one source
* chain per side sitting on the vcm pin, through 500 ohm per side. Outputs
* loaded by the PGA's 1 pF per side. vdd from {vdd} (dc: the transient
* starts from the operating point), iref 10 uA from the vdd rail, code pins
* from sources through 1 kOhm.
* Coherent window: 0.5 us to settle (the slowest filter pole at fc >= 20 MHz
* has a time constant under 20 ns), then T = 1 us sampled at 0.5 ns (2000
* points, linearize). f1, f2, 2f1 - f2 = 7 MHz and 2f2 - f1 = 10 MHz make 8,
* 9, 7 and 10 whole periods; no product of order up to 3 (nor its alias at
* 2000 - k) falls on bin 7 or 10. tmax 0.5 ns: 222 steps a period of f2.
* The transient ends one step before the end of the window.
* Figures (post: measure.im3 on outp - outn):
*   im3_dbc    the larger IM3 product against the weaker fundamental, dBc
*   fund1_dbv, fund2_dbv   the output tones, dBV peak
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

Vdd vdd 0 {vdd}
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

* input: 2 x 50 mV peak per side, antiphase, 500 ohm per side
V1p a1p vcm dc 0 sin(0 50m 8meg)
V2p sp a1p dc 0 sin(0 50m 9meg)
V1n a1n vcm dc 0 sin(0 -50m 8meg)
V2n sn a1n dc 0 sin(0 -50m 9meg)
Rsp sp inp 500
Rsn sn inn 500

XF inp inn outp outn vcm iref tune0 tune1 tune2 tune3 tune4 tune5 tune6 vdd vss lwt_lpf3

* PGA input, 1 pF per side
Clp outp vss 1p
Cln outn vss 1p

.control
save v(outp) v(outn)
* saved from 0.5 us; the window is 0.5 us to 1.4995 us (2000 steps)
tran 0.5n 1.4995u 0.5u
linearize
set numdgt=15
wrdata im3.txt v(outp) v(outn)
.endc
.end
