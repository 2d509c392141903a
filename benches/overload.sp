* overload: whole filter, recovery from blocker bursts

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

* burst schedule
* Each burst is whole periods of its tone, so it starts and stops at a zero
* crossing; 3.1 us of rest follow it, past the 2-3 us residue window.
.param tlead=0.6u tburst=1u trest=3.1u
.param fin=5meg fout=60meg
.func tstart(k) {tlead + k*(tburst + trest)}
.func burst(a, f, k) {a*sin(2*pi*f*(time - tstart(k)))*u(time - tstart(k))*u(tstart(k) + tburst - time)}

* input, one tone a burst through the mixer's 500 ohm a side
* The largest burst, 0.45 V peak a side about vcm, swings each source to about
* vdd (vcm sits 0.41 V below vdd at fast_hot and 0.53 V at slow_hot).
Binp sp vcm v = {burst(0.25, fin, 0) + burst(0.45, fin, 1) + burst(0.45, fout, 2)}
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
save v(sp) v(sn) v(outp) v(outn) v(vcm)
* A 2 ns step is eight points a period of the 60 MHz tone.
tran 2n 12.9u
let vin = v(sp) - v(sn)
wrdata overload.txt vin v(outp) v(outn)
meas tran outp_end find v(outp) at=12.9u
meas tran outn_end find v(outn) at=12.9u
meas tran vcm_end find v(vcm) at=12.9u
let out_cm_err_mv = abs((outp_end + outn_end)/2 - vcm_end)*1000
print out_cm_err_mv
.endc
.end
