* noise: whole filter lwt_lpf3, input-referred noise density at 2 MHz (.noise estimate)
*
* One ac source Vin drives both sides in antiphase through two bench
* buffers (ideal E sources at the bench's input, outside the IP) that sit
* on the vcm pin; each side then has the mixer's 500 ohm, whose noise is
* part of the figure (2 x 500 ohm: 4.07 nV/rtHz at 27 C). Outputs loaded
* by the PGA's 1 pF per side. vdd from {vdd}, iref 10 uA from the vdd rail,
* code pins from sources through 1 kOhm. inoise_spectrum is the noise of
* v(outp,outn) over the gain from Vin, i.e. referred to the differential
* input at the sources.
* Figures:
*   vn_2mhz_nv   input-referred noise density at 2.000 MHz, nV/rtHz
* In the log: the density at 1.6-2.4 MHz, and (post: benches/post/noise_top.py)
* the largest contributors at 2 MHz, referred to the input. Written:
*   noise_2mhz.txt   every noise source's output density at 2 MHz (print all)
* No KLU here: it breaks .noise.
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

* input: Vin (1 V ac) split into +-0.5 V per side on vcm, 500 ohm per side
Vin ctl 0 dc 0 ac 1
Ep sp vcm ctl 0 0.5
En sn vcm ctl 0 -0.5
Rsp sp inp 500
Rsn sn inn 500

XF inp inn outp outn vcm iref tune0 tune1 tune2 tune3 tune4 tune5 tune6 vdd vss lwt_lpf3

* PGA input, 1 pF per side
Clp outp vss 1p
Cln outn vss 1p

.control
* the neighbourhood of 2 MHz, for the log (first analysis: plots noise1
* spectral, noise2 integrated)
noise v(outp,outn) Vin lin 5 1.6meg 2.4meg
setplot noise1
let vn_nv = inoise_spectrum*1e9
print frequency vn_nv
* at 2 MHz with every source's contribution (pts_per_summary = 1); one
* point makes one (spectral) plot, which is then the current one
noise v(outp,outn) Vin lin 1 2meg 2meg 1
print all > noise_2mhz.txt
* one point: frequency and inoise_spectrum are scalars here
if abs(frequency - 2e6) lt 1
  let vn_2mhz_nv = inoise_spectrum*1e9
  print vn_2mhz_nv
else
  echo "noise: the noise point is not at 2 MHz"
end
.endc
.end
