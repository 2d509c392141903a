* offset: whole filter lwt_lpf3, input-referred offset from the operating point
*
* One mismatch sample a run (signoff loads the mismatch models and the
* seed). Sources as the mixer drives the filter: one per side on the vcm
* pin through 500 ohm, at 0 V, then +-0.5 mV per side; outputs loaded by
* the PGA's 1 pF per side; vdd from {vdd}, iref 10 uA from the vdd rail,
* code pins from sources through 1 kOhm. No transient settling (R7): the
* offset comes from .op.
* The deck decides that its operating point converged (op_converged = 1)
* when all of these hold, and prints op_converged = 0 with the reason
* otherwise:
*   - op made a plot (none when every method fails; ngspice's fallback
*     transient op does make one, which the checks below must pass);
*   - the supply current lies within 0.1-20 mA and the output common mode
*     within 50 mV of the vcm pin (a false or stuck solution misses these);
*   - it is an equilibrium: a 200 ns transient from it moves the
*     differential output by under 0.05 mV and the common mode by under
*     1 mV (a solution that only looks converged drifts).
* Figures, written to offset.txt for the post (measure.offset -> vos_mv):
*   vod            outp - outn at zero input, V
*   gain           differential DC gain from the operating points at +1 mV
*                  and -1 mV differential input
*   op_converged   1 or 0, as above
*   vos_mv         vod/gain, mV (post)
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

* input: two sources on vcm, 500 ohm per side; the control section sets
* their dc levels
Vinp sp vcm dc 0
Vinn sn vcm dc 0
Rsp sp inp 500
Rsn sn inn 500

XF inp inn outp outn vcm iref tune0 tune1 tune2 tune3 tune4 tune5 tune6 vdd vss lwt_lpf3

* PGA input, 1 pF per side
Clp outp vss 1p
Cln outn vss 1p

.control
save v(outp) v(outn) v(vcm) i(vdd)
* zero input
op
strcmp noop $curplot const
if $noop = 0
  echo "offset: op failed: no operating point"
  quit 1
end
let vod0 = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let idd_op_ma = -i(vdd)*1000
let cm_err_mv = abs(vocm - v(vcm))*1000
print vod0 vocm cm_err_mv idd_op_ma
let sane = (idd_op_ma gt 0.1) and (idd_op_ma lt 20) and (cm_err_mv lt 50)
if sane = 0
  echo "offset: op_converged = 0: supply current or output common mode out of range"
end
set opplot = $curplot
* equilibrium check: 200 ns from the operating point
tran 2n 200n
let dvod_mv = vecmax(abs(v(outp) - v(outn) - {$opplot}.vod0))*1000
let dvcm_mv = vecmax(abs((v(outp) + v(outn))/2 - {$opplot}.vocm))*1000
print dvod_mv dvcm_mv
set tranplot = $curplot
let held = (dvod_mv lt 0.05) and (dvcm_mv lt 1)
if held = 0
  echo "offset: op_converged = 0: the operating point drifts in a transient"
end
* +1 mV and -1 mV differential
alter Vinp dc = 0.5m
alter Vinn dc = -0.5m
op
let vodp = v(outp) - v(outn)
set pplot = $curplot
alter Vinp dc = -0.5m
alter Vinn dc = 0.5m
op
let vodm = v(outp) - v(outn)
let gain = ({$pplot}.vodp - vodm)/2e-3
let vod = {$opplot}.vod0
let op_converged = {$opplot}.sane and {$tranplot}.held
print vod gain op_converged
print vod gain op_converged > offset.txt
.endc
.end
