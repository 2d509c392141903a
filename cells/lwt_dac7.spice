* lwt_dac7 7-bit tune-current DAC

.subckt lwt_dac7 tune0 tune1 tune2 tune3 tune4 tune5 tune6 iunit idac vdd vss

* reference, 50 units on iunit
* unit W=1 L=14 at 0.4 uA, IC 4.7-7.1: 0.80% per unit [sizing: dac unit]
* 50 units: the 16 pF gate line charges in 0.6-0.7 us at 20 uA [sizing: dac line]
XMU0 nu0 iunit vss vss sky130_fd_pr__nfet_01v8 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=50 mult=50
* lvt cascode W/L 8, gate on iunit: unit V_DS 0.26-0.31 V [sizing: dac cascode]
XMC0 iunit iunit nu0 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=50 mult=50

* always-on unit, one unit at code 0
XMUA na iunit vss vss sky130_fd_pr__nfet_01v8 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCA idac iunit na vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* binary weights, m = 2^k
* A weight is one instance of each device with m = mult = 2^k, so the kit
* draws one mismatch sample a weight, scaled to its units. The switch is
* above the cascode, so an on switch's drop does not reach the mirror.
* switch W=1 L=0.5 a unit: 64-unit drop 1.1-1.3 mV, off leakage 0.22% [sizing: dac switch]
XMU1 n1 iunit vss vss sky130_fd_pr__nfet_01v8 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
XMC1 c1 iunit n1 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 mult=1
XMS1 idac tune0 c1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

XMU2 n2 iunit vss vss sky130_fd_pr__nfet_01v8 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XMC2 c2 iunit n2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
XMS2 idac tune1 c2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

XMU4 n4 iunit vss vss sky130_fd_pr__nfet_01v8 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XMC4 c4 iunit n4 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
XMS4 idac tune2 c4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4

XMU8 n8 iunit vss vss sky130_fd_pr__nfet_01v8 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XMC8 c8 iunit n8 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
XMS8 idac tune3 c8 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8

XMU16 n16 iunit vss vss sky130_fd_pr__nfet_01v8 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XMC16 c16 iunit n16 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16
XMS16 idac tune4 c16 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16

XMU32 n32 iunit vss vss sky130_fd_pr__nfet_01v8 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
XMC32 c32 iunit n32 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32
XMS32 idac tune5 c32 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32

XMU64 n64 iunit vss vss sky130_fd_pr__nfet_01v8 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64
XMC64 c64 iunit n64 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=64 mult=64
XMS64 idac tune6 c64 vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64

* estimated wire load
* the gate line across the 178 units
Cwg iunit vss 50f
.ends lwt_dac7
