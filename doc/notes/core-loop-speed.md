# The core loop is too slow for an offset-sized quad

*The first cut.* This note is about the first-cut transconductor, which the
complementary cell replaced in cells/ in this release
(doc/notes/c-in-filter.md). The first cut's blocks and the scripts that
sized it are kept in git history only, last in commit e6b194d (for example
`git show e6b194d:sizing/candidates/first_cut/lwt_gm.spice`).

**Failure.** The first cell (quad M1-M4 at 1566 um2 each, amplifier input
pairs at 20 uA) had a Gm(jw) with a linear phase lag of 3.5 deg per MHz,
a delay of about 10 ns. That is 36 deg at 10 MHz, where the plan budgets
2 deg at the full-code cutoff. In the ladder it made a resonance near
30 MHz, 22 dB above the passband (benches/ac.sp at tt, code 127,
schematic).

**Cause.** The core loop closes through the quad's gate node. Its
first-order crossover is (gm1/g_t) gm_a / (2 pi C_G). The ratio gm1/g_t is
about 5, from V_cm/(n U_T) with the kit pfet's n of about 2.2 and the
triode's V_cm(Vov - V_cm/2)/(Vov - V_cm). C_G is the gate load of M1 and
M3, about 3.8 fF/um2 of quad area. sizing/gm_cell.py (commit e6b194d)
printed both in its [sizing: loop] block. At 1566 um2 a device (the plan's
offset area) C_G was 11.8 pF and the crossover 20 MHz. The non-dominant
poles do not move with it. The X node (g_t/C_X, the amplifier's input
gate), the amplifier's fold and mirror nodes and the M1 cascode node all
sit between 170 and 350 MHz. In common mode the quad's tail node s2 follows
the gates and bootstraps M3/M4, and M17's resistance lets s1 follow them
through the gate-to-well capacitance, so the common-mode margin was worse
than the differential one.

**What was done (first cut).**
- The quad went to 600 um2 a device (W/L 2400, L = 0.5). C_G fell to
  4.4 pF ([sizing: loop]) and the quad's offset rose to 2.4 mV per cell
  ([sizing: offset]), both printed by sizing/gm_cell.py (commit e6b194d).
- The amplifier input pair went to W/L 200 (50 um2) at 30 uA each, and its
  load mirror to W/L 16 (short and narrow, 30 uA) to keep the mirror pole
  near 300 MHz.
- A 3 pF nfet gate capacitor on s1 and a 1.4 pF MIM on each gate node make
  the common-mode margin exceed the differential one.
- The ladder absorbs the lag. sizing/ladder.py (commit e6b194d) chose the
  node capacitors and lead resistors from the cell's measured two-port so
  that the full-code response is Butterworth to 1.5 fc. A terminating cell
  with delay tau acts as a negative capacitance Gm tau at its node, and the
  gyrator's delays as a negative series resistance of the inductor.

The core loop bench then read a differential crossover of 40 MHz with
54 deg at code 127 and 48 MHz with 47 deg at code 0, 79-83 deg in common
mode, and a Gm lag of 27 deg at 20 MHz (phase_err_deg), all from
benches/core_loop.sp at tt on the schematic. The ac bench read fc 27.4 MHz
and 0.22 MHz, with 17.8 and 20.3 dB at twice the cutoff (benches/ac.sp,
tt, schematic).

**Still open.** The lag is fixed in time while fc scales with the code, so
the compensation is exact at one code and drifts with the loop's crossover
over the corners (gm_a with temperature, C_G with process, V_cm with the
resistor). The plan's 2 deg budget (R5) is not met, and this is attempt 1
of 3. Amplifier current that tracks I_t would make the lag scale with
1/fc, so that a fixed compensation holds at every code. Source followers
before the amplifier inputs would cut C_X about 3 times with an nfet input
pair, but the review of the plan's revision dropped the follower (R14 in
doc/design_review.rst). A smaller gate load through an nfet quad is not
open, because the triode and the quad's polarity fix the pfet quad.
