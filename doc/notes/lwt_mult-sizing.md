# lwt_mult: the translinear multiplier

*The first cut.* This note is about the first-cut transconductor, which the
complementary cell replaced in cells/ in this release
(doc/notes/c-in-filter.md). The first cut's blocks and the scripts that
sized it are kept in git history only, last in commit e6b194d (for example
`git show e6b194d:sizing/candidates/first_cut/lwt_gm.spice`).

lwt_mult scales the core's triode currents by the tune current. The quad
M1-M4 has one W/L and works in weak or moderate inversion, so
I3/I4 = I1/I2, and

    I3 - I4 = 2 I_t (I1 - I2)/(I1 + I2),   Gm = F I_t/V_cm g(IC3)/g(IC1)

as in Sections II.B-C of "A Wide Tuning Range Gm-C Filter for Multi-Mode
CMOS Direct-Conversion Wireless Receivers" (Lo, Hung and Ismail). M1/M2
carry the triode currents from lwt_vicore, and M3/M4 share the 2 I_t tail.
o1 rises as g1 falls, which is with the positive input.

I1 is meant to equal I_t at full code (12.8 uA into itune, times 8, is
102.4 uA), so that the law is exact there and the tail keeps the whole M17
drop. The first cut has I1 = 98.2 uA ([sizing: triode]) and a tail of
184 uA at the tt operating point, so I_t = 92 uA, because the tail's mirror
sees 0.26 V of V_SD against its diode's 0.9 V. `make gm-sweep` at commit
e6b194d (tt, schematic) read Gm/(F I_t/V_cm) = 0.97 at full code and 1.38
at code 0.

## Sizes

The figures in brackets come from `python3 sizing/gm_cell.py` at commit
e6b194d (tt, 27 C, schematic).

- M17, pfet_01v8_lvt W=5 L=0.5 in triode with its gate at vss. It drops
  0.259 V at 205 uA ([sizing: R_on]). It is lvt because its overdrive
  (vdd - 0.45 V) moves less over the corners than a pfet_01v8's, so the
  drop, the tail's V_SD and the core amplifiers' output level move less.
- Quad, W/L 2400 (W=1200 L=0.5, 12 fingers). At 102 uA this is 43 nA per
  square, gm/ID 17.3 /V (the kit pfet's weak-inversion ceiling) and V_SG
  0.923 V ([sizing: quad]), which keeps the gates near 0.6 V at tt.
- Quad area, 600 um2 a device. The gate load C_G of each core amplifier is
  M1 plus M3, 4.40 pF, plus the 1.37 pF gate capacitor, and the core loop's
  first-order crossover is (gm1/g_t) gm_a/(2 pi C_G), 63 MHz with
  gm1/g_t = 4.96 ([sizing: loop]). At this area 1 mV on M3's threshold
  moves the input by 4.96 mV, and sigma((dVt1-dVt3)-(dVt2-dVt4)) is
  0.478 mV, so the quad's offset is 2.37 mV a cell ([sizing: offset]).
  1500 um2 a device would give 1.5 mV and a crossover too slow for the
  ladder (doc/notes/core-loop-speed.md).
- Cascodes, gates at vss, W/L 200 at 102 uA (IC about 3). They hold the
  drains of M1-M4 at one level, about 1.0 V, so that M3/M4 copy M1/M2 at
  equal V_SD, and they keep the quad's large drain capacitance off the X
  nodes and the cell outputs.
- Tail, 16 times the vbp diode: 205 uA by ratio and 184 uA built, at IC
  about 1.4. Its V_SD(sat), about 0.13 V, fits inside the M17 drop that it
  gets at full code.
- I_t lines. The itune diode (W/L 3.9, L = 4) carries I_t/8. lwt_cmfb's
  fixed sinks are 3.18 times its W/L, so they carry 0.4 I_t. An nfet copy
  of the itune current feeds the vbp diode, 1/16 of the tail at the same L.

## Common-mode capacitors

The quad's wells sit on s1, and its gate-to-well capacitance couples s1 to
the gates. In common mode M17's resistance lets s1 follow them above
1/(2 pi R17 C), and the lag cost the core loop's common-mode phase margin.
A 3 pF nfet gate capacitor (W=20 L=20, about 8 fF/um2) holds s1, after
which the common-mode margin matches the differential one. The quad's tail
node s2 also follows the gates in common mode and bootstraps M3/M4's gate
capacitance, so the common-mode crossover ran above the differential one
with less margin. A 1.37 pF MIM capacitor on each gate (26 x 26 um) brings
it down. The core loop bench read 79-83 deg of common-mode margin with both
in place (doc/notes/core-loop-speed.md).
