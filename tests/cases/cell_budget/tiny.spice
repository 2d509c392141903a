* tiny candidate for the cell budget tests

.subckt lwt_gm inp inn outp outn cmsp cmsn vcm itune ibias vdd vss
Xcore inp inn g1 g2 vdd vss tiny_core
Xmult g1 g2 outp outn itune
+ vdd vss lwt_mult
.ends lwt_gm

.subckt tiny_core a b o1 o2 vdd vss
Xa1 a o1 vdd vss tiny_amp
Xa2 b o2 vdd vss tiny_amp
XT t vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 nf=2
.ends tiny_core

.subckt tiny_amp in out vdd vss
* pair and load
XI out in vdd vdd sky130_fd_pr__pfet_01v8 W = 100 L = 0.5 nf=2
XL out out vss vss sky130_fd_pr__nfet_01v8 W=10 L=1
+ m=2
* tail
XB vdd vdd vss vss sky130_fd_pr__pfet_01v8 W=4 L=1
.ends tiny_amp

.subckt lwt_mult g1 g2 o1 o2 itune vdd vss
XM1 o1 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=5
XM2 o2 g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=5
XC g1 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
R1 itune vss 1k
.ends lwt_mult
