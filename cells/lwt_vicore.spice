* lwt_vicore feedback V-I core

.subckt lwt_vicore inp inn x1 x2 g1 g2 ibias vbn vbp vcas vdd vss

* triode pair, sources joined at t
* lvt pfets, gates at vss, wells on t: no body effect, Vov 0.9-1.3 V
* W/L 9.3: V_DS 0.16 V at I1 = 104 uA (tt; 0.14-0.20 V over the corners,
* filter operating point). A side's current swings by g_t times its input,
* so V_DS is the core's linear range: at W/L 13 (0.11 V) the loop of the
* side carrying less current lost two thirds of its bandwidth at a 0.2 V
* differential input, and the filter's IM3 read -22 dBc (tt).
XM13 x1 vss t t sky130_fd_pr__pfet_01v8_lvt W=14 L=1.5 nf=2 ad=2.9 as=5.8 pd=23 ps=46
XM14 x2 vss t t sky130_fd_pr__pfet_01v8_lvt W=14 L=1.5 nf=2 ad=2.9 as=5.8 pd=23 ps=46

* tail 2 I1
* A current source, so the pair's sum is constant; its current comes from
* the triode replica of lwt_bias, and the pair's V_DS follows the replica's,
* proportional to temperature. 35 x the pfet line, 210 uA at tt
XMT t vpb vdd vdd sky130_fd_pr__pfet_01v8 W=350 L=1 nf=8 ad=51 as=58 pd=400 ps=470
* common-mode branch: t follows the X nodes in common mode only, and this
* R-C (1.25 kOhm, 27 pF) gives them the conductance that the core's
* common-mode loop needs above 5 MHz; in differential mode t stands still.
* 1.25 kOhm holds that loop at 47.7 deg at code 0 (slow_hot) with the
* amplifiers' smaller code-0 current (1.0 kOhm: 44.4 deg) and at 48.1 deg
* at full code (slow_cold; 2.0 kOhm: 36.3 deg).
XRC t tc vss sky130_fd_pr__res_high_po W=2 L=7.5
XCC vss tc vss vss sky130_fd_pr__nfet_01v8 W=170 L=20 nf=4 ad=31 as=31 pd=179 ps=179

* amplifiers, biased from the unit I_u below
* The pfet line vbp is not used in this block: a copy of it sits at 1 V
* V_SD against the folds' 0.3-0.6 V, and the folds came out 5-12 % short.
XA1 x1 inp g1 vtn vpf vcn vcp vdd vss lwt_vicore_amp
XA2 x2 inn g2 vtn vpf vcn vcp vdd vss lwt_vicore_amp

* bias lines from ibias
* nfet diode, 5 uA at tt (the replica current of lwt_bias)
XB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
* pfet line vpb for the triode tail and vcas
XB6 vpb ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XB5 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* vcas: two stacked diodes at the quad cascodes' density, 5 uA
XB1 vcas vpb vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XB2 vcas vcas vc1 vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.6 ps=6.6
XB9 vc1 vc1 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.6 ps=6.6

* amplifier unit I_u = 0.21 I_t + 0.19 ibias (tt), one 3/3 finger XR
* Every amplifier current is a count of XR's fingers: 12 for each fold, 10
* for the tail through XDN. Each copy has its own cascode at the fold
* cascodes' density, so it sits at the folds' V_SD, and each fold carries
* 1.2 times the whole tail at every code and corner. The ibias share holds
* the common-mode core loop at code 0; the I_t share does not fall at
* slow_cold, where the noise row is tightest.
XB10 vpf vbn vss vss sky130_fd_pr__nfet_01v8 W=4.3 L=2 nf=1 ad=1.25 as=1.25 pd=9.2 ps=9.2
XB10F vpf ibias vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1.4 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XR vf1 vpf vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=3 nf=1 ad=0.87 as=0.87 pd=6.6 ps=6.6
XRC vpf vcp vf1 vdd sky130_fd_pr__pfet_01v8 W=1.71 L=0.5 nf=1 ad=0.5 as=0.5 pd=4 ps=4
* tail line vtn: one finger of XR into one finger of the tails
XRT vt1 vpf vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=3 nf=1 ad=0.87 as=0.87 pd=6.6 ps=6.6
XRTC vtn vcp vt1 vdd sky130_fd_pr__pfet_01v8 W=1.71 L=0.5 nf=1 ad=0.5 as=0.5 pd=4 ps=4
XDN vtn vtn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

* vcp: the pfet cascode gate, from about I_u
* XB4B has the cascodes' density, so the fold nodes sit at vdd less the
* drop of XB4A (W/L a twentieth), whatever the code. Its sinks copy itune
* and ibias, not vtn: with vcp taken from the reference that it biases, the
* cell stayed off at power-up (function bench, tt).
XB3 vcp vbn vss vss sky130_fd_pr__nfet_01v8 W=1.87 L=0.5 nf=1 ad=0.54 as=0.54 pd=4.3 ps=4.3
XB3F vcp ibias vss vss sky130_fd_pr__nfet_01v8 W=0.57 L=1 nf=1 ad=0.17 as=0.17 pd=1.7 ps=1.7
XB4A vp1 vcp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=3 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XB4B vcp vcp vp1 vdd sky130_fd_pr__pfet_01v8 W=1.71 L=0.5 nf=1 ad=0.5 as=0.5 pd=4 ps=4

* vcn: the nfet cascode gate, from one finger of XR
* The same stack in nfets: XB8B has the mirror cascodes' density (I_u
* against 7 I_u), so the mirror's V_DS is the drop of XB8A (W/L a thirtieth)
* and follows the mirror current over the code: V_DS(sat) + 90 mV or more
* at both end codes and every corner. A fixed diode left 2 mV at full code.
XB7 vcn vpf vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=3 nf=1 ad=0.87 as=0.87 pd=6.6 ps=6.6
XB8A vn1 vcn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=11 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XB8B vcn vcn vn1 vss sky130_fd_pr__nfet_01v8 W=0.71 L=0.5 nf=1 ad=0.21 as=0.21 pd=2 ps=2

.ends lwt_vicore

.subckt lwt_vicore_amp vp vm out vtn vpf vcn vcp vdd vss
* tail 10 I_u, ten fingers of XDN
* L=2, so that the copy moves little with the tail node (0.4-0.9 V)
XT ts vtn vss vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=10 ad=5.8 as=7 pd=46 ps=55
* input pair, nfet: low mismatch slope at the high input common mode
* 72 um2 each: less flicker noise than 48 um2; X sees its gate, and 96 um2
* cost the core loop 4 deg (slow_hot, full code).
XI1 f1 vp ts vss sky130_fd_pr__nfet_01v8 W=72 L=1 nf=6 ad=10 as=14 pd=74 ps=98
XI2 f2 vm ts vss sky130_fd_pr__nfet_01v8 W=72 L=1 nf=6 ad=10 as=14 pd=74 ps=98
* fold sources 12 I_u, twelve fingers of XR: 1.2 times the whole tail
* A side then keeps its cascode current when a large input steers the
* whole tail into it. W/L 1 a finger for a low gm/I. L = 3 for area: at
* 2/2 fingers each fold source gave 0.79 mV of the cell's offset at code 0
* (0.52 mV now), and 4/4 cost the core loop 1.7 deg more than 3/3 (slow_cold,
* full code, differential).
XS1 f1 vpf vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 nf=12 ad=5.25 as=6.15 pd=39.5 ps=47
XS2 f2 vpf vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 nf=12 ad=5.25 as=6.15 pd=39.5 ps=47
* pfet cascodes, 7 I_u
XN1 od vcp f1 vdd sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=1 ad=3.5 as=3.5 pd=25 ps=25
XN2 out vcp f2 vdd sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=1 ad=3.5 as=3.5 pd=25 ps=25
* nfet cascode mirror; X is on its diode side, so the output rises with X
* W/L 1 at L=4 for a low gm/I and little flicker noise: at 4/1 and twice
* its former current it raised the filter's noise from 59.8 to 67.9 nV/rtHz
* (tt, schematic)
XP1 p1 od vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XP2 p2 od vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XQ1 od vcn p1 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XQ2 out vcn p2 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
.ends lwt_vicore_amp
