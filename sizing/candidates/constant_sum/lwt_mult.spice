* lwt_mult translinear multiplier

.subckt lwt_mult g1 g2 x1 x2 o1 o2 itune vbp vdd vss

* source device
* lvt triode, 2 I1 = 280 uA at about 0.25 V
XM17 s1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=7 L=0.5 nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6

* quad, one W/L, wells on each pair's source
* W/L 4000: weak inversion at 140 uA; 1000 um2 each for offset
XM1 c1 g1 s1 s1 sky130_fd_pr__pfet_01v8 W=2000 L=0.5 nf=20 ad=270 as=300 pd=2100 ps=2300
XM2 c2 g2 s1 s1 sky130_fd_pr__pfet_01v8 W=2000 L=0.5 nf=20 ad=270 as=300 pd=2100 ps=2300
XM3 c3 g1 s2 s2 sky130_fd_pr__pfet_01v8 W=2000 L=0.5 nf=20 ad=270 as=300 pd=2100 ps=2300
XM4 c4 g2 s2 s2 sky130_fd_pr__pfet_01v8 W=2000 L=0.5 nf=20 ad=270 as=300 pd=2100 ps=2300

* cascodes, gates at vss
XMC1 x1 vss c1 c1 sky130_fd_pr__pfet_01v8 W=120 L=0.5 nf=2 ad=17.4 as=34.8 pd=123 ps=246
XMC2 x2 vss c2 c2 sky130_fd_pr__pfet_01v8 W=120 L=0.5 nf=2 ad=17.4 as=34.8 pd=123 ps=246
XMC3 o1 vss c3 c3 sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=2 ad=14.5 as=29 pd=103 ps=206
XMC4 o2 vss c4 c4 sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=2 ad=14.5 as=29 pd=103 ps=206

* tail 2 I_t, 16 x the pfet diode
XMT s2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=500 L=0.5 nf=10 ad=80 as=87 pd=560 ps=610

* I_t lines
* itune diode (code+1) x 0.1 uA; the fixed sinks copy it
XDT itune itune vss vss sky130_fd_pr__nfet_01v8 W=15.7 L=4 nf=1 ad=4.6 as=4.6 pd=32 ps=32
XNL vbp itune vss vss sky130_fd_pr__nfet_01v8 W=15.7 L=4 nf=1 ad=4.6 as=4.6 pd=32 ps=32
XDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=31.25 L=0.5 nf=1 ad=9.1 as=9.1 pd=63 ps=63

* s1 decoupling, nfet gate capacitor
XCS1 vss s1 vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
.ends lwt_mult
