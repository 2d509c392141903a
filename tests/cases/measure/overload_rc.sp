measure known input: two sine bursts into an RC lowpass, ngspice 45 wrdata
* Regenerate tests/cases/measure/overload_rc.txt from this folder:
*   ngspice -b overload_rc.sp
* R = 1k, C = 1n a side (tau = 1 us). Two bursts of 5 MHz, 10 whole
* periods each, of 0.1 V then 0.2 V peak a side, from 1 us and 6.5 us.
* After a burst ends at T, each side holds
*   y(T) = a w tau (exp(-T/tau) - 1)/(1 + (w tau)^2)
* and decays as exp(-(t - T)/tau); the two bursts add.

.func burst(a, t0) {a*sin(2*pi*5meg*(time - t0))*u(time - t0)*u(t0 + 2u - time)}
Bp sp 0 v = {burst(0.1, 1u) + burst(0.2, 6.5u)}
Bn sn 0 v = {-v(sp)}
Rp sp outp 1k
Cp outp 0 1n
Rn sn outn 1k
Cn outn 0 1n

.control
tran 10n 12u
let vin = v(sp) - v(sn)
set wr_singlescale
set numdgt=6
wrdata overload_rc.txt vin v(outp) v(outn)
.endc
.end
