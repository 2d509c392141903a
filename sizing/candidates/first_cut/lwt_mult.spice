* lwt_mult: translinear current multiplier of one lwt_gm cell, with the
* cell's I_t bias lines.
*
* Ports
*   g1 g2   gates of M1/M3 and M2/M4, driven by the two core amplifiers
*   x1 x2   drains of the M1/M2 cascodes, into the triode devices (X nodes)
*   o1 o2   output currents of M3/M4 (through their cascodes); o1 rises
*           with g1 falling, i.e. with the positive input
*   itune   current INTO the pin: I_t/8 from lwt_bias ((code+1) x 0.1 uA);
*           the pin is also the nfet bias line of I_t (the itune diode's
*           gate), which lwt_cmfb's fixed sinks share
*   vbp     pfet bias line of 2 I_t (output, to lwt_cmfb's pair tails)
*   vdd vss supply
*
* Law (Lo, Hung and Ismail, Sections II.B-C): with M1-M4 one W/L in weak or
* moderate inversion, I3/I4 = I1/I2, so I3 - I4 = 2 I_t (I1 - I2)/(I1 + I2)
* and Gm = F I_t/V_cm g(IC3)/g(IC1). I1 is meant to equal I_t at full
* code (12.8 uA into itune x 8 = 102.4 uA), so that the loop is exact there
* and the tail keeps the whole M17 drop; this cut has I1 = 100 uA and
* I_t = 92 uA (the tail's mirror sees 0.26 V against its diode's 0.9 V),
* Gm/(F I_t/V_cm) = 0.97 at full code (sizing/gm_sweep.py).
* Sizes: sizing/gm_cell.py (figures quoted as [sizing]).

.subckt lwt_mult g1 g2 x1 x2 o1 o2 itune vbp vdd vss

* ---- source device of the M1/M2 pair -----------------------------------
* M17: lvt pfet in triode (gate at vss), 2 I1 = 205 uA at about 0.25 V drop
* [sizing: R_on]; lvt because its Vov (vdd - 0.45 V) moves less over
* corners than a pfet_01v8's, so the drop, and with it the tail's V_SD
* and the core amplifiers' output level, move less.
XM17 s1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6

* ---- translinear quad: one W/L, wells tied to each pair's common source --
* W/L = 2400 puts 102 uA at 43 nA per square (gm/ID 17.3 S/A, the kit
* pfet's weak-inversion ceiling), V_SG 0.92 V at tt [sizing: quad], which
* keeps the gates (core amplifier outputs) near 0.6 V at tt.
* Area 600 um2 each: the gate load C_G of each core amplifier is M1 + M3,
* about 2 x 2.2 pF, and the core loop's crossover is 4.85 gm_a/(2 pi C_G)
* (4.85 = gm1/g_t). 600 um2 is where that crossover reaches about 80 MHz
* with 35 uA in each amplifier input device; the quad's offset then is
* 4.97 x sigma((dVt1-dVt3)-(dVt2-dVt4)) = 2.4 mV per cell [sizing: offset],
* against the plan's 1500 um2 (1.5 mV): see docs/notes/core-loop-speed.md.
XM1 c1 g1 s1 s1 sky130_fd_pr__pfet_01v8 W=1200 L=0.5 nf=12 ad=162 as=180 pd=1250 ps=1350
XM2 c2 g2 s1 s1 sky130_fd_pr__pfet_01v8 W=1200 L=0.5 nf=12 ad=162 as=180 pd=1250 ps=1350
XM3 c3 g1 s2 s2 sky130_fd_pr__pfet_01v8 W=1200 L=0.5 nf=12 ad=162 as=180 pd=1250 ps=1350
XM4 c4 g2 s2 s2 sky130_fd_pr__pfet_01v8 W=1200 L=0.5 nf=12 ad=162 as=180 pd=1250 ps=1350

* ---- cascodes, gates at vss, wells to their own source --------------------
* They hold the drains of M1-M4 at one level (about 1.0 V, a pfet V_SG
* above vss), so M3/M4 copy M1/M2 with equal V_SD, and they keep the big
* drain capacitance of the quad off the X nodes and the cell outputs.
* W/L = 200 at 102 uA: IC about 3, V_SD(sat) about 0.15 V.
XMC1 x1 vss c1 c1 sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=2 ad=14.5 as=29 pd=103 ps=206
XMC2 x2 vss c2 c2 sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=2 ad=14.5 as=29 pd=103 ps=206
XMC3 o1 vss c3 c3 sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=2 ad=14.5 as=29 pd=103 ps=206
XMC4 o2 vss c4 c4 sky130_fd_pr__pfet_01v8 W=100 L=0.5 nf=2 ad=14.5 as=29 pd=103 ps=206

* ---- tail 2 I_t ----------------------------------------------------------
* 16 x the pfet diode (12.8 uA at full code): 205 uA by ratio, 184 uA as
* built (short L, V_SD 0.26 V against the diode's 0.9 V), IC about 1.4,
* V_SD(sat) about 0.13 V, inside the M17 drop that it gets at full code.
XMT s2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=500 L=0.5 nf=10 ad=80 as=87 pd=560 ps=610

* ---- I_t bias lines --------------------------------------------------------
* itune diode: (code+1) x 0.1 uA; W/L 3.9 at L = 4 is the fixed sinks'
* W/L / 3.18 (lwt_cmfb), so the fixed sinks carry 0.4 I_t.
XDT itune itune vss vss sky130_fd_pr__nfet_01v8 W=15.7 L=4 nf=1 ad=4.6 as=4.6 pd=32 ps=32
* nfet leg: a copy of the itune current into the pfet diode that sets vbp.
XNL vbp itune vss vss sky130_fd_pr__nfet_01v8 W=15.7 L=4 nf=1 ad=4.6 as=4.6 pd=32 ps=32
* pfet diode: 1/16 of the tail, same L.
XDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=31.25 L=0.5 nf=1 ad=9.1 as=9.1 pd=63 ps=63

* s1 decoupling, nfet gate capacitor (about 3 pF, 8 fF/um2): the quad's
* gate-to-well capacitance (wells on s1) couples the gates to s1, and in
* common mode M17's resistance lets s1 follow them above 1/(2 pi R17 C),
* a lag that cost the core loop's common-mode phase margin. With s1 held
* the common-mode margin matches the differential one
* (docs/notes/core-loop-speed.md).
XCS1 vss s1 vss vss sky130_fd_pr__nfet_01v8 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
* gate-node capacitors, MIM, about 1.4 pF each: in common mode the quad's
* tail node s2 follows the gates and bootstraps M3/M4's gate capacitance,
* so the core loop's common-mode crossover ran above its differential one
* with less phase margin; a fixed capacitor on each gate brings the
* common-mode crossover down (docs/notes/core-loop-speed.md).
XCG1 g1 vss sky130_fd_pr__cap_mim_m3_1 W=26 L=26
XCG2 g2 vss sky130_fd_pr__cap_mim_m3_1 W=26 L=26
* estimated wire loads: gate lines across the quad and the bias lines
Cw1 g1 vss 30f
Cw2 g2 vss 30f
Cwn itune vss 20f
Cwp vbp vss 20f
.ends lwt_mult
