* lwt_mult translinear multiplier

.subckt lwt_mult g1 g2 x1 x2 o1 o2 itune vbp vcas vdd vss

* source device, nfet triode
XM17 s1 vdd vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=0.5 nf=1 ad=0.522 as=0.522 pd=4.2 ps=4.2

* quad, one W/L
XM1 c1 g1 s1 vss sky130_fd_pr__nfet_01v8 W=400 L=0.5 nf=8 ad=54 as=64 pd=440 ps=520
XM2 c2 g2 s1 vss sky130_fd_pr__nfet_01v8 W=400 L=0.5 nf=8 ad=54 as=64 pd=440 ps=520
XM3 c3 g1 s2 vss sky130_fd_pr__nfet_01v8 W=400 L=0.5 nf=8 ad=54 as=64 pd=440 ps=520
XM4 c4 g2 s2 vss sky130_fd_pr__nfet_01v8 W=400 L=0.5 nf=8 ad=54 as=64 pd=440 ps=520

* cascodes
XMC1 x1 vcas c1 vss sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=2 ad=8.7 as=17.4 pd=63 ps=126
XMC2 x2 vcas c2 vss sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=2 ad=8.7 as=17.4 pd=63 ps=126
XMC3 o1 vcas c3 vss sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=2 ad=8.7 as=17.4 pd=63 ps=126
XMC4 o2 vcas c4 vss sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=2 ad=8.7 as=17.4 pd=63 ps=126

* gate capacitors
XCG1 g1 vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCG2 g2 vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25

* s1 decoupling, pfet gate capacitor to vdd
XCS1 vdd s1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=1 as=1 pd=4 ps=4

* tail 2 I_t, 16 x the itune diode
XMT s2 itune vss vss sky130_fd_pr__nfet_01v8 W=192 L=0.5 nf=8 ad=28 as=33 pd=215 ps=250

* I_t lines
XDT itune itune vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=1 ad=3.5 as=3.5 pd=25 ps=25
XNL vbp itune vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=1 ad=3.5 as=3.5 pd=25 ps=25
XDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=6.8 L=1 nf=1 ad=2 as=2 pd=14.4 ps=14.4
.ends lwt_mult
