* lwt_dac7: 7-bit binary-weighted tune-current DAC, one always-on unit, so
* the DAC sinks (code + 1) units: 0.4 uA at code 0, 51.2 uA at code 127.
*
* Ports
*   tune0..tune6  static code bits, tune0 the LSB; high = vdd, low = vss
*   iunit         current INTO the pin: 20 uA from lwt_bias, the reference
*                 of 50 units (the pin is the unit gate line, 0.73-0.81 V)
*   idac          the DAC SINKS (code + 1) x 0.4 uA from this pin (into
*                 lwt_bias's pfet diode, which holds it at vdd - V_SG:
*                 about 0.46 V at slow_cold, full code, up to about 1.3 V)
*   vdd vss       supply (vdd is not used by this nfet-only DAC; it is kept
*                 for the interface and the layout's guard ring)
*
* One unit is an nfet_01v8 W=1 L=14 mirror device at 0.4 uA with a cascode
* whose gate is tied to the mirror gate (iunit): the cascode is a wide,
* short nfet_01v8_lvt in weak inversion, so the mirror's V_DS is
* V_GS(unit) - V_GS(cascode), 0.26-0.31 V over the corners
* [sizing: dac cascode], and is the same in the reference and in every
* output, whatever the idac level. A weight of 2^k units is one instance of
* each device with m = mult = 2^k (mult scales the kit's mismatch draw to k
* units, one draw per weight). The switch is above the cascode, so an on
* switch's drop does not reach the mirror.
*
* Start-up: the gate line carries 50 + 128 units and lwt_bias's 5-unit
* detector, about 16 pF. The reference is 50 units fed 20 uA, so the line's
* time constant is about 0.1 us [sizing: dac line]; while vdd ramps,
* lwt_bias also kicks the line up until the units carry 7-26% of their
* current (its start-up section). The first cut fed a one-unit diode
* 0.2 uA on W=1 L=20 units: about 80 us to charge
* (docs/notes/bias-startup.md). Sizes and the figures quoted as
* [sizing: ...] come from sizing/dac_bias.py.

.subckt lwt_dac7 tune0 tune1 tune2 tune3 tune4 tune5 tune6 iunit idac vdd vss

* ---- reference: iunit (20 uA) into 50 units and their cascodes --------------
* Unit W=1 L=14 (14 um2) at 0.4 uA: IC 4.7-7.1, gm/Id at most 8.9 /V
* (slow_cold), sigma(dVt) 0.90 mV, sigma(I) 0.80% per unit, within the 1%
* budget; L=10 would give 1.13%, L=20 costs 45% more gate per unit
* [sizing: dac unit]. V_GS 0.73-0.81 V: the iunit pin level.
* 50 units, not one: the line's charge (about 16 pF x 0.8 V) comes in
* 0.6-0.7 us at 20 uA, and its tau is C_line/(50 gm) = 93-104 ns
* [sizing: dac line]; the reference mismatch is 0.80%/sqrt(50), a common
* full-scale error of 0.11%.
XMU0 nu0 iunit vss vss sky130_fd_pr__nfet_01v8 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=50 mult=50
* Cascode: lvt W/L 8 at 0.4 uA (weak inversion), so the unit keeps V_DS
* 0.26-0.31 V, about 0.07 V above its vdsat, and an output complies down to
* 0.30-0.37 V; idac is at 0.46 V or more [sizing: dac cascode, headroom].
XMC0 iunit iunit nu0 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=50 mult=50

* ---- always-on unit (code 0 gives one unit) --------------------------------
XMUA na iunit vss vss sky130_fd_pr__nfet_01v8 W=1 L=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCA idac iunit na vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- binary weights: unit, cascode, series switch, each m = 2^k -----------
* Switch: nfet_01v8 W=1 L=0.5 per unit, gate at vdd: the 64-unit switch
* drops 1.1-1.3 mV at 25.6 uA. L=0.5, not the minimum, keeps the leakage of
* the 127 off units at code 0 to 0.22% of a unit at fast_hot
* [sizing: dac switch].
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

* estimated wire load: the gate line across the 179-unit array
Cwg iunit vss 50f
.ends lwt_dac7
