* lwt_vicore: feedback V-I core of one lwt_gm cell: the triode pair M13/M14
* and the two core amplifiers that force each triode drain X to its input.
*
* Ports
*   inp inn  cell inputs (amplifier gates only: no dc current)
*   x1 x2    triode drains, fed by the M1/M2 cascodes of lwt_mult
*   g1 g2    amplifier outputs, to the M1/M3 and M2/M4 gates of lwt_mult
*   ibias    current INTO the pin: 5 uA from lwt_bias (code-independent)
*   vdd vss  supply
*
* Each side: X = v_in, so the triode current is I1 = K V_x (Vov - V_x/2)
* with K = mu Cox W/L; the amplifier output is M1's gate: out = A (V_X - V_in)
* (X on the non-inverting input). Sizes: sizing/gm_cell.py ([sizing]).

.subckt lwt_vicore inp inn x1 x2 g1 g2 ibias vdd vss

* ---- triode pair, gates at vdd ------------------------------------------
* W/L = 1.58 gives I1 = 98 uA at V_X = 0.25 V, tt [sizing: triode] (100 uA
* in the cell), near I_t at full code (R1). g_t = dI1/dV_X is about 0.36 mS; with C_X it
* sets the core loop's second pole, so the area is small (14 um2: about
* 60 fF of gate-drain load on X); its mismatch reaches the input divided
* by about 4 (dI1/I1 = dVt/Vov, referred through g_t), 0.3 mV.
XM13 x1 vdd vss vss sky130_fd_pr__nfet_01v8 W=4.75 L=3 nf=1 ad=1.38 as=1.38 pd=10.1 ps=10.1
XM14 x2 vdd vss vss sky130_fd_pr__nfet_01v8 W=4.75 L=3 nf=1 ad=1.38 as=1.38 pd=10.1 ps=10.1

* ---- the two amplifiers -------------------------------------------------
XA1 x1 inp g1 ibias vcn vcp vbpa vdd vss lwt_vicore_amp
XA2 x2 inn g2 ibias vcn vcp vbpa vdd vss lwt_vicore_amp

* ---- local bias from ibias (5 uA) ----------------------------------------
* nfet diode at IC about 2 (W/L 2.3, L = 2): the fold sinks copy it x12.
XB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4.6 L=2 nf=1 ad=1.33 as=1.33 pd=10.4 ps=10.4
* nfet leg, 5 uA, into the pfet diode of the amplifier tails
XB1 vbpa ibias vss vss sky130_fd_pr__nfet_01v8 W=4.6 L=2 nf=1 ad=1.33 as=1.33 pd=10.4 ps=10.4
* pfet diode: W/L 33 at 5 uA (IC about 1); the tails copy it x12
XB2 vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8 W=16.5 L=0.5 nf=1 ad=4.8 as=4.8 pd=34 ps=34
* nfet cascode gate vcn: a 5 uA pfet copy into a narrow nfet diode (W/L 0.6,
* IC about 8), about 0.15 V above the fold sinks' V_GS, so the sinks keep
* about 0.15 V V_DS.
XB3 vcn vbpa vdd vdd sky130_fd_pr__pfet_01v8 W=16.5 L=0.5 nf=1 ad=4.8 as=4.8 pd=34 ps=34
XB4 vcn vcn vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=2 nf=1 ad=0.35 as=0.35 pd=3.2 ps=3.2
* pfet cascode gate vcp: a 5 uA nfet copy out of a narrow pfet diode
* (W/L 1, IC about 33), so the load devices keep about 0.3 V of V_SD.
XB5 vcp ibias vss vss sky130_fd_pr__nfet_01v8 W=4.6 L=2 nf=1 ad=1.33 as=1.33 pd=10.4 ps=10.4
XB6 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6

* estimated wire loads
Cwx1 x1 vss 5f
Cwx2 x2 vss 5f
Cwb ibias vss 10f
.ends lwt_vicore

* ---- one folded-cascode amplifier ------------------------------------------
* pfet_01v8 input pair (not lvt, R2) with its gates at V_cm = 0.25 V; nfet
* fold sinks and cascodes; self-biased pfet cascode mirror as the load, so
* the output reaches from about 0.25 V to vdd - 0.35 V (R9: M1's gate sits
* near 0.6 V at tt, 0.3-0.9 V over the corners).
* out = A (vp - vm): vp (X) is on the mirror's diode side.
.subckt lwt_vicore_amp vp vm out vbn vcn vcp vbpa vdd vss
* tail 60 uA: 12 x the 5 uA pfet diode
XT ts vbpa vdd vdd sky130_fd_pr__pfet_01v8 W=198 L=0.5 nf=6 ad=24 as=33 pd=206 ps=240
* input pair: 30 uA each at W/L 200 (weak inversion), gm about 0.48 mS,
* which sets the core loop's crossover (about 42 MHz on C_G, 5.4 pF);
* 50 um2 each: sigma(dVt) of the pair 1.2 mV, input-referred 1:1. The
* X-side gate (about 0.2 pF) is most of C_X: with g_t it puts the loop's
* second pole near 180 MHz (see docs/notes/core-loop-speed.md).
XI1 f1 vp ts ts sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=2 ad=14.5 as=29 pd=108 ps=216
XI2 f2 vm ts ts sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=2 ad=14.5 as=29 pd=108 ps=216
* fold sinks 60 uA (x12 of the 5 uA diode): 30 uA of the pair + 30 uA for
* the cascode branch; 110 um2 each keeps their mismatch, referred to the
* input by gm_n/gm_p (about 1.4), near 0.6 mV.
XS1 f1 vbn vss vss sky130_fd_pr__nfet_01v8 W=55 L=2 nf=2 ad=8 as=16 pd=59 ps=114
XS2 f2 vbn vss vss sky130_fd_pr__nfet_01v8 W=55 L=2 nf=2 ad=8 as=16 pd=59 ps=114
* nfet cascodes, 30 uA: gm about 0.5 mS against about 0.25 pF on the fold
* node, a pole near 290 MHz
XN1 od vcn f1 vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XN2 out vcn f2 vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* pfet load mirror, 30 uA, gates on the diode side's cascode drain. The X
* signal reaches the output through this mirror, so its pole is in the
* core loop: short, narrow devices (W/L 16, IC about 10, 8 fF of gate
* each) put it near 300 MHz; their mismatch, referred by gm_p/gm_in
* (about 0.3), adds about 1 mV.
XP1 p1 od vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.3 as=2.3 pd=17 ps=17
XP2 p2 od vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1 ad=2.3 as=2.3 pd=17 ps=17
XQ1 od vcp p1 vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XQ2 out vcp p2 vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
.ends lwt_vicore_amp
