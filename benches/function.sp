* function: whole filter lwt_lpf3 from power-up at .param code, three-tone mask
*
* vdd ramps 0 -> {vdd} in 1 us from all nodes at 0 V (uic), code pins ramp
* with it through 1 kOhm, iref 10 uA from the vdd rail from t = 0, as in
* the startup bench. Three tones at 1, 10 and 150 MHz, each 50 mVpp
* differential (12.5 mV peak per side, antiphase), from one source chain
* per side on the vcm pin through 500 ohm per side; outputs loaded by the
* PGA's 1 pF per side. The gains are taken from the source voltages, before
* the 500 ohm (so the 0 dB of the ladder includes the source divider).
* Coherent window: 3 us of power-up and settling, then T = 1 us sampled at
* 0.5 ns (2000 points, linearize): 1, 10 and 150 whole periods, 150 MHz at
* bin 150 of 1000. tmax 0.5 ns: 13 steps a period at 150 MHz (stopband: a
* trapezoidal step error of about 0.2 dB there), 200 at 10 MHz.
* The transient ends one step before the end of the window.
* Figures (post: measure.mask on v(sp) - v(sn) and v(outp) - v(outn)):
*   g1_db, g10_db, g150_db   gains at the three tones, dB
*   mask_db   min(1 - |g10 - g1|, g1 - g150 - 20), dB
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

* input: 3 x 12.5 mV peak per side, antiphase, 500 ohm per side
V1p a1p vcm dc 0 sin(0 12.5m 1meg)
V2p a2p a1p dc 0 sin(0 12.5m 10meg)
V3p sp a2p dc 0 sin(0 12.5m 150meg)
V1n a1n vcm dc 0 sin(0 -12.5m 1meg)
V2n a2n a1n dc 0 sin(0 -12.5m 10meg)
V3n sn a2n dc 0 sin(0 -12.5m 150meg)
Rsp sp inp 500
Rsn sn inn 500

XF inp inn outp outn vcm iref tune0 tune1 tune2 tune3 tune4 tune5 tune6 vdd vss lwt_lpf3

* PGA input, 1 pF per side
Clp outp vss 1p
Cln outn vss 1p

.control
save v(sp) v(sn) v(outp) v(outn)
* saved from 3 us; the window is 3 us to 3.9995 us (2000 steps)
tran 0.5n 3.9995u 3u uic
linearize
set numdgt=15
wrdata function.txt v(sp) v(sn) v(outp) v(outn)
.endc
.end
