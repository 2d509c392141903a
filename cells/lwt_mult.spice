* lwt_mult translinear multiplier

.subckt lwt_mult g1 g2 x1 x2 o1 o2 itune vbp vcas vdd vss

* source device
* nfet triode, gate at vdd: 2 I1 at 0.15-0.52 V over the corners (filter
* operating point, full code)
XM17 s1 vdd vss vss sky130_fd_pr__nfet_01v8 W=1.8 L=0.5 nf=1 ad=0.52 as=0.52 pd=4.2 ps=4.2

* quad, one W/L
* nfet W/L 800: weak inversion at 114 uA; 200 um2 each for offset
XM1 c1 g1 s1 vss sky130_fd_pr__nfet_01v8 W=400 L=0.5 nf=8 ad=54 as=64 pd=440 ps=520
XM2 c2 g2 s1 vss sky130_fd_pr__nfet_01v8 W=400 L=0.5 nf=8 ad=54 as=64 pd=440 ps=520
XM3 c3 g1 s2 vss sky130_fd_pr__nfet_01v8 W=400 L=0.5 nf=8 ad=54 as=64 pd=440 ps=520
XM4 c4 g2 s2 vss sky130_fd_pr__nfet_01v8 W=400 L=0.5 nf=8 ad=54 as=64 pd=440 ps=520

* cascodes on vcas
* the drains of M1-M4 sit at one level, so M3/M4 copy M1/M2
XMC1 x1 vcas c1 vss sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=2 ad=8.7 as=17.4 pd=63 ps=126
XMC2 x2 vcas c2 vss sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=2 ad=8.7 as=17.4 pd=63 ps=126
XMC3 o1 vcas c3 vss sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=2 ad=8.7 as=17.4 pd=63 ps=126
XMC4 o2 vcas c4 vss sky130_fd_pr__nfet_01v8 W=60 L=0.5 nf=2 ad=8.7 as=17.4 pd=63 ps=126

* tail 2 I_t, 19 x the itune diode: 228 uA at full code
XMT s2 itune vss vss sky130_fd_pr__nfet_01v8 W=229 L=0.5 nf=8 ad=28 as=33 pd=215 ps=250

* I_t lines
* itune diode, (code+1) x 0.1 uA
XDT itune itune vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=1 ad=3.5 as=3.5 pd=25 ps=25
* pfet line vbp, strong inversion (W/L 6.8) for quiet output sources
XNL vbp itune vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.5 nf=1 ad=3.5 as=3.5 pd=25 ps=25
XDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=13.6 L=2 nf=1 ad=3.9 as=3.9 pd=28 ps=28

* gate capacitors, 3.9 pF MIM each (ngspice ac, tt)
* They set the core loop's crossover, and as MIM they follow the node
* capacitors over the corners. With the ladder at 1 : 2 : 1, 40 um let the
* loop's pair show at slow_hot (16.7 MHz, a shelf at twice the cutoff) and
* 46 um gave 5.5 dB of peaking at tt (doc/notes/butterworth-ladder.md).
XCG1 g1 vss sky130_fd_pr__cap_mim_m3_1 W=44 L=44
XCG2 g2 vss sky130_fd_pr__cap_mim_m3_1 W=44 L=44

.ends lwt_mult
