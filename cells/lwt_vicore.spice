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
* R-C (1.0 kOhm, 27 pF) gives them the conductance that the core's
* common-mode loop needs above 6 MHz; in differential mode t stands still.
* At 1.5 kOhm that loop crossed at 28 MHz with 40 deg (slow_cold, full
* code, W/L 13 triode pair); 1.0 kOhm lowers the crossing.
XRC t tc vss sky130_fd_pr__res_high_po W=2 L=6
XCC vss tc vss vss sky130_fd_pr__nfet_01v8 W=170 L=20 nf=4 ad=31 as=31 pd=179 ps=179

* amplifiers, biased from the I_t lines
XA1 x1 inp g1 vbn vbp ibias vpb vcn vcp vdd vss lwt_vicore_amp
XA2 x2 inn g2 vbn vbp ibias vpb vcn vcp vdd vss lwt_vicore_amp

* bias lines from ibias
* nfet diode, 5 uA at tt (the replica current of lwt_bias)
XB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
* pfet line vpb for the tail and the cascode gates
XB6 vpb ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XB5 vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* vcas: two stacked diodes at the quad cascodes' density, 10 uA
XB1 vcas vpb vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XB2 vcas vcas vc1 vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XB9 vc1 vc1 vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
* vcp: the amplifiers' pfet cascode gate, from a copy of I_t/8
* The diode XB4B has the cascodes' density at every code, so the fold nodes
* sit at vdd less the drop of XB4A (W/L an eighth), whatever the code; a
* fixed gate let the fold nodes fall onto the input pair at code 0, fast_hot.
XB3 vcp vbn vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=1 ad=3.5 as=3.5 pd=25 ps=25
XB3F vcp ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XB4A vp1 vcp vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.5 nf=1 ad=0.44 as=0.44 pd=3.6 ps=3.6
XB4B vcp vcp vp1 vdd sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=1 ad=3.5 as=3.5 pd=25 ps=25
* vcn: narrow nfet diode, the amplifiers' nfet cascode gate
XB7 vcn vpb vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XB8 vcn vcn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6

.ends lwt_vicore

.subckt lwt_vicore_amp vp vm out vbn vbp vbf vpf vcn vcp vdd vss
* tail, 2.67 x the itune diode: 34 uA at full code
* (3.9 x, 50 uA, put the core loop's crossing too high for its second poles
* at slow_cold and cost 0.4 mA over the eight cells)
XT ts vbn vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=4 ad=6.8 as=8.5 pd=54 ps=68
* fixed share, 2 x ibias, so that the loops stay fast at code 0
XTF ts vbf vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.3 as=2.3 pd=17 ps=17
* input pair, nfet: low mismatch slope at the high input common mode
* 48 um2 each: 0.7 mV for the pair
XI1 f1 vp ts vss sky130_fd_pr__nfet_01v8 W=48 L=1 nf=4 ad=3.4 as=5.3 pd=26 ps=38
XI2 f2 vm ts vss sky130_fd_pr__nfet_01v8 W=48 L=1 nf=4 ad=3.4 as=5.3 pd=26 ps=38
* fold sources, 2.0 x the pfet line: the pair's 17 uA and 8.5 uA more
XS1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=27.3 L=2 nf=2 ad=5.8 as=11.6 pd=43 ps=86
XS2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=27.3 L=2 nf=2 ad=5.8 as=11.6 pd=43 ps=86
* fixed share, 3 x ibias: each fold carries more than the whole fixed tail,
* or the cell has a second operating point at code 0
XSF1 f1 vpf vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=2 nf=2 ad=6.4 as=12.8 pd=48 ps=96
XSF2 f2 vpf vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=2 nf=2 ad=6.4 as=12.8 pd=48 ps=96
* pfet cascodes
XN1 od vcp f1 vdd sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=1 ad=3.5 as=3.5 pd=25 ps=25
XN2 out vcp f2 vdd sky130_fd_pr__pfet_01v8 W=12 L=0.5 nf=1 ad=3.5 as=3.5 pd=25 ps=25
* nfet cascode mirror; X is on its diode side, so the output rises with X
XP1 p1 od vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.2 as=1.2 pd=8 ps=8
XP2 p2 od vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.2 as=1.2 pd=8 ps=8
XQ1 od vcn p1 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
XQ2 out vcn p2 vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
.ends lwt_vicore_amp
