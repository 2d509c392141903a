* ac: whole filter lwt_lpf3, small-signal differential response at .param code
*
* Sources as the mixer drives the filter: one per side sitting on the vcm
* pin, 0.5 V ac each in antiphase (1 V differential), through 500 ohm per
* side; outputs loaded by the PGA's 1 pF per side. vdd from {vdd}, iref
* 10 uA pushed in from the vdd rail, the code pins from sources through
* 1 kOhm. The sweep runs 10 kHz to 1 GHz at 50 points a decade, from well
* inside the code-0 passband (fc about 0.3-0.6 MHz) to past twice the
* full-code cutoff (about 25-60 MHz over the corners).
* Figures (post: measure.ac on the differential output outp - outn):
*   dc_gain_db    gain at 10 kHz, dB (0 dB by design: two input cells)
*   fc_hz         -3 dB cutoff against dc_gain_db
*   atten_2fc_db  dc_gain_db minus the gain at 2 fc
*   peak_db       highest gain minus dc_gain_db (excess phase, R5)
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

* input: 1 V ac differential from two sources on vcm, 500 ohm per side
Vinp sp vcm dc 0 ac 0.5 0
Vinn sn vcm dc 0 ac 0.5 180
Rsp sp inp 500
Rsn sn inn 500

XF inp inn outp outn vcm iref tune0 tune1 tune2 tune3 tune4 tune5 tune6 vdd vss lwt_lpf3

* PGA input, 1 pF per side
Clp outp vss 1p
Cln outn vss 1p

.control
save v(outp) v(outn)
ac dec 50 10k 1g
wrdata ac.txt v(outp) v(outn)
.endc
.end
