* lwt_mult translinear multiplier

.subckt lwt_mult g1 g2 x1 x2 o1 o2 itune vbp vdd vss

* source device
* M17 in triode, 0.26 V at 2 I1 [sizing: R_on]; an lvt drop moves least over corners
XM17 s1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* translinear quad, one W/L, wells on each pair's source
* W/L 2400: weak inversion at 102 uA, V_SG 0.92 V [sizing: quad]
* 600 um2 trades offset (2.4 mV a cell) for core-loop speed [sizing: offset, loop]
XM1 c1 g1 s1 s1 sky130_fd_pr__pfet_01v8 W=1200 L=0.5 nf=12 ad=162 as=180 pd=1250 ps=1350
XM2 c2 g2 s1 s1 sky130_fd_pr__pfet_01v8 W=1200 L=0.5 nf=12 ad=162 as=180 pd=1250 ps=1350
XM3 c3 g1 s2 s2 sky130_fd_pr__pfet_01v8 W=1200 L=0.5 nf=12 ad=162 as=180 pd=1250 ps=1350
XM4 c4 g2 s2 s2 sky130_fd_pr__pfet_01v8 W=1200 L=0.5 nf=12 ad=162 as=180 pd=1250 ps=1350

* cascodes, gates at vss
* W/L 200, IC about 3: equal V_SD for M1-M4, quad drains kept off X and outputs
XMC1 x1 vss c1 c1 sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=2 ad=14.5 as=29 pd=103 ps=206
XMC2 x2 vss c2 c2 sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=2 ad=14.5 as=29 pd=103 ps=206
XMC3 o1 vss c3 c3 sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=2 ad=14.5 as=29 pd=103 ps=206
XMC4 o2 vss c4 c4 sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=2 ad=14.5 as=29 pd=103 ps=206

* tail 2 I_t
* 16 x the vbp diode: 205 uA by ratio, 184 uA built (V_SD 0.26 V against 0.9 V)
XMT s2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=500 L=0.5 nf=10 ad=80 as=87 pd=560 ps=610

* I_t bias lines
* itune diode W/L 3.9: lwt_cmfb's fixed sinks are 3.18 x, so 0.4 I_t
XDT itune itune vss vss sky130_fd_pr__nfet_01v8 W=15.7 L=4 nf=1 ad=4.6 as=4.6 pd=32 ps=32
* nfet leg, the itune current into the vbp diode
XNL vbp itune vss vss sky130_fd_pr__nfet_01v8 W=15.7 L=4 nf=1 ad=4.6 as=4.6 pd=32 ps=32
* vbp diode, 1/16 of the tail at the same L
XDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=31.25 L=0.5 nf=1 ad=9.1 as=9.1 pd=63 ps=63

* common-mode loop capacitors
* Hold s1 with a 3 pF nfet gate capacitor. The quad's wells sit on s1, and
* through M17's resistance s1 would follow the gates in common mode and cost
* the core loop's common-mode phase margin.
XCS1 vss s1 vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
* Load each gate with a 1.4 pF MIM. In common mode s2 follows the gates and
* bootstraps M3/M4, which put the common-mode crossover above the
* differential one with less margin (doc/notes/core-loop-speed.md).
XCG1 g1 vss sky130_fd_pr__cap_mim_m3_1 W=26 L=26
XCG2 g2 vss sky130_fd_pr__cap_mim_m3_1 W=26 L=26

* estimated wire loads
* gate lines across the quad, and the bias lines
Cw1 g1 vss 30f
Cw2 g2 vss 30f
Cwn itune vss 20f
Cwp vbp vss 20f
.ends lwt_mult
