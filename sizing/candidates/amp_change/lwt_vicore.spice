* lwt_vicore feedback V-I core, simple amplifiers

.subckt lwt_vicore inp inn x1 x2 g1 g2 ibias vdd vss

* triode pair, gates at vdd
* as the first cut: W/L 1.58, I1 98 uA at V_X 0.25 V; 14 um2 keeps C_X small
XM13 x1 vdd vss vss sky130_fd_pr__nfet_01v8 W=4.75 L=3 nf=1 ad=1.38 as=1.38 pd=10.1 ps=10.1
XM14 x2 vdd vss vss sky130_fd_pr__nfet_01v8 W=4.75 L=3 nf=1 ad=1.38 as=1.38 pd=10.1 ps=10.1

* core amplifiers, X on the non-inverting input
XA1 x1 inp g1 vbpa vdd vss lwt_vicore_amp
XA2 x2 inn g2 vbpa vdd vss lwt_vicore_amp

* local bias from ibias
* nfet diode and leg: 5 uA into the tails' pfet diode
XB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4.6 L=2 nf=1 ad=1.33 as=1.33 pd=10.4 ps=10.4
XB1 vbpa ibias vss vss sky130_fd_pr__nfet_01v8 W=4.6 L=2 nf=1 ad=1.33 as=1.33 pd=10.4 ps=10.4
* pfet diode W/L 33, IC about 1; the tails copy it
XB2 vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8 W=16.5 L=0.5 nf=1 ad=4.8 as=4.8 pd=34 ps=34

* estimated wire loads
Cwx1 x1 vss 5f
Cwx2 x2 vss 5f
Cwb ibias vss 10f
.ends lwt_vicore

.subckt lwt_vicore_amp vp vm out vbpa vdd vss
* tail 40 uA, 8 x the 5 uA diode: all of it in the pair, and the core loop
* keeps 53 deg at slow_hot, code 0 (60 uA gave 41 deg)
XT ts vbpa vdd vdd sky130_fd_pr__pfet_01v8 W=132 L=0.5 nf=4 ad=19.1 as=28.7 pd=134 ps=201
* input pair W/L 120, weak inversion at 20 uA; 30 um2 halves the X-side gate
* load of W 100 (+8 deg at slow_hot) at 1.07 mV of offset a device.
* The wells go to vdd, not to ts: the body effect lifts the tail node about
* 0.16 V at fast_hot, so the output still reaches the quad's gates (1.02 V)
XI1 d1 vp ts vdd sky130_fd_pr__pfet_01v8 W=60 L=0.5 nf=2 ad=8.7 as=17.4 pd=60.6 ps=121
XI2 out vm ts vdd sky130_fd_pr__pfet_01v8 W=60 L=0.5 nf=2 ad=8.7 as=17.4 pd=60.6 ps=121
* nfet mirror load W/L 20, moderate inversion: saturated down to the 0.2 V gate of
* slow_cold; L 1 keeps its noise and offset below the pair's (L 0.5 cost 5 nV/rtHz)
XN1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
XN2 out d1 vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
.ends lwt_vicore_amp
