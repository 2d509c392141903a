* lwt_bias bias mirrors, vcm and tune fan-out

.subckt lwt_bias iref iunit idac vcm itune1 itune2 itune3 itune4 itune5 itune6 itune7 itune8
+ ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 vdd vss

* nfet reference, iref into 5 units of 2 uA
* Every mirror here has a wide lvt cascode in weak inversion with its gate on
* the mirror gate. The unit then keeps V_DS = V_GS(unit) - V_GS(cascode) at any
* current, over the DAC's 128:1 range, with no bias branch of its own.
* unit W=4 L=10 at 2 uA, IC 4-5.4: 0.55% per unit [sizing: nfet unit]
XMNR1 nr iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR2 nr iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR3 nr iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR4 nr iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNR5 nr iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt cascode W/L 32 per unit: unit V_DS 0.23-0.28 V [sizing: nfet unit]
XMNRC iref iref nr vss sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* nfet copy, 10 uA into vbp
* drain at 0.41 V at 1.62 V cold, where it needs 0.27 V [sizing: headroom]
XMNP1 np iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP2 np iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP3 np iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP4 np iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP5 np iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNPC vbp iref np vss sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* pfet reference diode vbp, 2 units of 5 uA
* unit W=36 L=3, IC 0.7-1.5: 0.88% per unit, V_SG 1.21 V cold [sizing: pfet unit]
XMPR1 pr vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPR2 pr vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
* lvt cascode W/L 20 per unit: unit V_SD 0.42-0.56 V [sizing: pfet unit]
XMPRC vbp vbp pr vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* triode replica, the cells' I1 reference
* An amplifier holds one finger of the cells' triode device at a V_SD of
* n U_T ln 64 (the followers below), with the triode pairs' own V_SG (gate
* at rgc, equal to rg until the vcm clamp acts); its current sets every
* cell's triode tail, so the cells' V_DS is proportional to temperature and
* their Gm/I_t follows the core amplifiers' gm/I.
XMBR rs rgc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pass device and the current master q
XMBP rs ro q vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMBQ q q vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
* followers at current densities 64 apart: the loop holds vdd - rs at
* n U_T ln 64, proportional to temperature
XMF1 vdd rs rsd vss sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=4 ad=10 as=12 pd=70 ps=80
XMF1B rsd iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2 vdd vdd rvd vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF2B rvd iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* amplifier: nfet pair, rs on the mirror's diode side, so ro rises with rs
XMO1 oa rsd ot vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMO2 ro rvd ot vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMOM1 oa oa vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOM2 ro oa vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail, two nfet reference units, 4 uA
XMOT1 ot iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOT2 ot iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dominant pole at ro
XCO ro vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20
* rg: 10 uA (two pfet units of vbp) into seven segments of the chain's resistor
XMPG1 pg vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPG2 pg vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPGC rg vbp pg vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRG1 rg rg1 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRG2 rg1 rg2 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRG3 rg2 rg3 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRG4 rg3 rg4 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRG5 rg4 rg5 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRG6 rg5 rg6 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRG7 rg6 vss vss sky130_fd_pr__res_high_po w=1.41 l=18.6
* rgc: three more segments above rg, which carry only the vcm clamp's current
* The clamp lowers vcm by 45 kOhm times its current and raises rgc by the same
* drop (ten segments, seven of them shared with rg), so the replica's V_SG
* stays equal to the triode pairs'. Without clamp current rgc equals rg.
XRC1 rgc rc1 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRC2 rc1 rc2 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRC3 rc2 rg vss sky130_fd_pr__res_high_po w=1.41 l=18.6
* copy of q into the pfet line ra that feeds the ibias pins
XMQ1 ra q vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMBA ra ra vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ibias1..8, 0.58 of the replica current each
XMPB1 ibias1 ra vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.7 as=0.7 pd=5.4 ps=5.4
XMPB2 ibias2 ra vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.7 as=0.7 pd=5.4 ps=5.4
XMPB3 ibias3 ra vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.7 as=0.7 pd=5.4 ps=5.4
XMPB4 ibias4 ra vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.7 as=0.7 pd=5.4 ps=5.4
XMPB5 ibias5 ra vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.7 as=0.7 pd=5.4 ps=5.4
XMPB6 ibias6 ra vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.7 as=0.7 pd=5.4 ps=5.4
XMPB7 ibias7 ra vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.7 as=0.7 pd=5.4 ps=5.4
XMPB8 ibias8 ra vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.7 as=0.7 pd=5.4 ps=5.4

* vcm, 0.45 V below vdd up to the clamp
* five nfet units, 10 uA, through 45 kOhm from vdd
XMNV1 nv iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNV2 nv iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNV3 nv iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNV4 nv iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNV5 nv iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNVC vcm iref nv vss sky130_fd_pr__nfet_01v8_lvt W=80 L=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
* w=1.41, ten segments of 4.5 kOhm
XRV1 vdd rv1 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRV2 rv1 rv2 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRV3 rv2 rv3 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRV4 rv3 rv4 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRV5 rv4 rv5 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRV6 rv5 rv6 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRV7 rv6 rv7 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRV8 rv7 rv8 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRV9 rv8 rv9 vss sky130_fd_pr__res_high_po w=1.41 l=18.6
XRV10 rv9 vcm vss sky130_fd_pr__res_high_po w=1.41 l=18.6
* 3.2 pF MIM to vdd, which vcm follows
XCV vcm vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* vcm clamp
* An amplifier compares vcm with vcl and, once vcm would pass it, turns on
* XMCL, which takes the chain's extra current through rgc. Above the clamp
* the triode pairs' V_SG (vcm + V_DS) and the replica's stop following vdd,
* so I1 and Gm hold over the supply. Below it XMCL's gate sits at vdd.
* vcl is proportional to temperature (1.19 V at -20 C, 1.44 V at 27 C), so
* the clamp acts at cold from about 1.7 V and at none of the locked corners.
* A clamp that also acted at tt took 17 % of I1 there and raised the noise
* to 63.2 nV/rtHz (doc/notes/supply-overdrive.md).
XMCL rgc oc vcm vcm sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* nfet pair, one 2 uA reference unit
XMA1 oc vcm at vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 ob vcl at vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAT at iref vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3 ob ob vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA4 oc ob vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* dominant pole at oc, to vdd
* The MIM goes to vdd so that oc rises with the supply at power-up and the
* clamp starts off. To vss, oc started at 0 V and the amplifier's 2 uA
* slewed it for 2 us, while the clamp held vcm low (0.81 V at 1 us, tt).
XCA oc vdd sky130_fd_pr__cap_mim_m3_1 W=40 L=40
* vcl: beta multiplier, n U_T ln 8 across two segments, copied into 41
* pfets 128 um2 each: vcl within 16 mV (one sigma, 20 samples) of its level,
* against 74 mV above vcm at slow_cold and 92 mV at tt
XPB1 pb1 pb1 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPB2 nb1 pb1 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNB1 nb1 nb1 vss vss sky130_fd_pr__nfet_01v8 W=20 L=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNB2 pb1 nb1 nbs vss sky130_fd_pr__nfet_01v8 W=160 L=2 ad=46.4 as=46.4 pd=320.58 ps=320.58
XRB1 nbs rb1 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRB2 rb1 vss vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XPB3 vcl pb1 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRL1 vcl rl1 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL2 rl1 rl2 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL3 rl2 rl3 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL4 rl3 rl4 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL5 rl4 rl5 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL6 rl5 rl6 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL7 rl6 rl7 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL8 rl7 rl8 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL9 rl8 rl9 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL10 rl9 rl10 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL11 rl10 rl11 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL12 rl11 rl12 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL13 rl12 rl13 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL14 rl13 rl14 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL15 rl14 rl15 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL16 rl15 rl16 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL17 rl16 rl17 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL18 rl17 rl18 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL19 rl18 rl19 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL20 rl19 rl20 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL21 rl20 rl21 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL22 rl21 rl22 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL23 rl22 rl23 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL24 rl23 rl24 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL25 rl24 rl25 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL26 rl25 rl26 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL27 rl26 rl27 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL28 rl27 rl28 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL29 rl28 rl29 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL30 rl29 rl30 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL31 rl30 rl31 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL32 rl31 rl32 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL33 rl32 rl33 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL34 rl33 rl34 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL35 rl34 rl35 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL36 rl35 rl36 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL37 rl36 rl37 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL38 rl37 rl38 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL39 rl38 rl39 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL40 rl39 rl40 vss sky130_fd_pr__res_high_po w=1.41 l=74.4
XRL41 rl40 vss vss sky130_fd_pr__res_high_po w=1.41 l=74.4
* start-up, pb1 pulled down until nb1 carries current
* Without it the multiplier can rest at zero current, vcl at 0 V, and the
* clamp then holds vcm near 0.84 V (startup bench, tt, code 0). A kick from
* node k instead loaded k and slowed the code-0 start-up by 1.3 us.
* pull-up: three long pfets as on k; XSD has XNB1's density, so it sinks
* four or more times their current once the multiplier runs
XSP1 sp1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP2 sp2 vss sp1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP3 sg vss sp2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSD sg nb1 vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSS pb1 sg vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* iunit, 20 uA into the DAC's reference
* four pfet units: the DAC's 16 pF line charges in 0.6-0.7 us [sizing: dac line, iunit]
XMPI1 pi vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPI2 pi vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPI3 pi vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPI4 pi vbp vdd vdd sky130_fd_pr__pfet_01v8 W=36 L=3 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMPIC iunit vbp pi vdd sky130_fd_pr__pfet_01v8_lvt W=80 L=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* idac fan-out, 4-unit diode and eight outputs
* unit W=50 L=1, IC 0.75-1.3: idac keeps 0.46 V cold [sizing: itune unit, headroom]
* 50 um2: code-0 line tau 217-225 ns, 1.43% a cell [sizing: idac line, itune unit]
* diode of 4 units: twice the gm on the idac line for a fifth more gate
XMPT1 pt idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPT2 pt idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPT3 pt idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMPT4 pt idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
* lvt cascodes W/L 25, 6 um2: itune pin up to 1.13 V cold [sizing: itune cascode]
XMPTC idac idac pt vdd sky130_fd_pr__pfet_01v8_lvt W=50 L=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMT1 pt1 idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTC1 itune1 idac pt1 vdd sky130_fd_pr__pfet_01v8_lvt W=12.5 L=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMT2 pt2 idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTC2 itune2 idac pt2 vdd sky130_fd_pr__pfet_01v8_lvt W=12.5 L=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMT3 pt3 idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTC3 itune3 idac pt3 vdd sky130_fd_pr__pfet_01v8_lvt W=12.5 L=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMT4 pt4 idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTC4 itune4 idac pt4 vdd sky130_fd_pr__pfet_01v8_lvt W=12.5 L=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMT5 pt5 idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTC5 itune5 idac pt5 vdd sky130_fd_pr__pfet_01v8_lvt W=12.5 L=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMT6 pt6 idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTC6 itune6 idac pt6 vdd sky130_fd_pr__pfet_01v8_lvt W=12.5 L=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMT7 pt7 idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTC7 itune7 idac pt7 vdd sky130_fd_pr__pfet_01v8_lvt W=12.5 L=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58
XMT8 pt8 idac vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMTC8 itune8 idac pt8 vdd sky130_fd_pr__pfet_01v8_lvt W=12.5 L=0.5 ad=3.625 as=3.625 pd=25.58 ps=25.58

* start-up, idac held down and iunit kicked up
* Node k stays high until the DAC's gate line (iunit) nears its level. Without
* it the idac line would wait 3-4 us for the DAC's 0.4 uA at code 0, and the
* DAC's gate line needs 0.6 us at its 20 uA (doc/notes/bias-startup.md).
* pull-up: three long pfets, gates at vss, 0.14-0.37 uA, the only static cost
* detector: 5 DAC units on iunit, k low with 3.9x margin or more [sizing: start-up]
XMKP0 kp1 vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKP1 kp2 vss kp1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKP2 k vss kp2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKD k iunit vss vss sky130_fd_pr__nfet_01v8 W=5 L=14 ad=1.45 as=1.45 pd=10.58 ps=10.58
* hold-down: 14.5 uA sink (W/L 3.2 on iref) through a switch on k
* The 4-unit diode takes the 14.5 uA, so each itune output carries about 3.6 uA
* extra until k falls. idac then returns from the low side [sizing: start-up].
XMHS idac k hd vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHC hd iref vss vss sky130_fd_pr__nfet_01v8 W=8 L=2.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* kick: nfet follower from vdd into iunit, off once k is below 0.1 V
XMKS vdd k iunit vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads on the long fan-out nets
Cwidac idac vss 50f
Cwvcm vcm vss 50f
Cwt1 itune1 vss 30f
Cwt2 itune2 vss 30f
Cwt3 itune3 vss 30f
Cwt4 itune4 vss 30f
Cwt5 itune5 vss 30f
Cwt6 itune6 vss 30f
Cwt7 itune7 vss 30f
Cwt8 itune8 vss 30f
Cwb1 ibias1 vss 30f
Cwb2 ibias2 vss 30f
Cwb3 ibias3 vss 30f
Cwb4 ibias4 vss 30f
Cwb5 ibias5 vss 30f
Cwb6 ibias6 vss 30f
Cwb7 ibias7 vss 30f
Cwb8 ibias8 vss 30f
.ends lwt_bias
