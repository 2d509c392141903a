measure known inputs: real ngspice 45 wrdata and print files
* Regenerate the known inputs of tests/test_measure_*.py from this folder:
*   ngspice -b cases.sp
* Four independent circuits share the deck; each file takes only its own nodes.

* RC lowpass, R = 1k, C = 159.155p: fc = 1/(2 pi R C) = 1.000 MHz
V1 in 0 dc 0 ac 1 sin(0 1 1meg)
R1 in out 1k
C1 out 0 159.155p

* Two tones of 0.1 V at 4 and 5 MHz through y = x - x^3 (no memory):
* IM3 products at 3 and 6 MHz of 3/4 * 0.1^3 = 0.75 mV against
* fundamentals of 0.1 - 9/4 * 0.1^3 = 97.75 mV.
Vt1 x1 0 sin(0 0.1 4meg)
Vt2 x x1 sin(0 0.1 5meg)
By y 0 v = v(x) - v(x)*v(x)*v(x)

* Three tones of 0.1 V at 1, 2 and 5 MHz into an RC lowpass with
* R = 1k, C = 53.0516p: fc = 3.000 MHz, G(f) = -10 log10(1 + (f/fc)^2).
Vm1 m1 0 sin(0 0.1 1meg)
Vm2 m2 m1 sin(0 0.1 2meg)
Vm3 min m2 sin(0 0.1 5meg)
Rm min mout 1k
Cm mout 0 53.0516p

* Offset: gain -2 from each input, vod = -2 * 0.5 mV = -1 mV.
Vp inp 0 dc 1.0005
Vn inn 0 dc 1.0
Ep outp 0 inp 0 -2
En outn 0 inn 0 -2

.control
* raw transient steps, default 8 digits
tran 50n 2u
wrdata rc_tran_one.txt v(out)
wrdata rc_tran_two.txt v(in) v(out)
set wr_singlescale
set wr_vecnames
wrdata rc_tran_two_single_names.txt v(in) v(out)
unset wr_singlescale
unset wr_vecnames

ac dec 10 1k 100meg
wrdata rc_ac_one.txt v(out)
ac dec 5 100k 10meg
wrdata rc_ac_two.txt v(in) v(out)
set wr_vecnames
wrdata rc_ac_two_names.txt v(in) v(out)
set wr_singlescale
wrdata rc_ac_two_single_names.txt v(in) v(out)
unset wr_singlescale
unset wr_vecnames

* uniform steps of 20 ns after linearize; window 0.6 us .. 1.58 us holds
* 50 samples = 1 us = whole periods of 1 MHz
tran 20n 1.58u 0 1n
linearize
wrdata cubic_tran8.txt v(y)
set numdgt=12
wrdata cubic_tran12.txt v(y)
set wr_singlescale
wrdata rc_mask.txt v(min) v(mout)
unset wr_singlescale

* op_converged is set by hand here: this linear circuit always converges.
* (A bench derives it from its own check of the operating point.)
op
let vod = v(outp) - v(outn)
let gain = -2
let op_converged = 1
set numdgt=6
print vod gain op_converged > op_print.txt
echo "vod = $&vod" > op_echo.txt
echo "gain = $&gain" >> op_echo.txt
echo "op_converged = $&op_converged" >> op_echo.txt
.endc
.end
