# The core loop is slow for the offset-sized quad: excess phase of Gm

**Failure.** The first cell (quad M1-M4 at 1566 um2 each, amplifier input
pairs at 20 uA) had a Gm(jw) with a linear phase lag of 3.5 deg per MHz
(a delay of about 10 ns): 36 deg at 10 MHz, while the plan budgets 2 deg at
the full-code cutoff. In the ladder that made a resonance near 30 MHz,
22 dB above the passband (benches/ac.sp at tt, code 127, schematic).

**Cause.** The core loop closes through the quad's gate node. Its first-
order crossover is (gm1/g_t) gm_a / (2 pi C_G): gm1/g_t is about 5
(V_cm/(n U_T) with the kit pfet's n of about 2.2, and the triode's
V_cm(Vov - V_cm/2)/(Vov - V_cm)); C_G is M1 + M3, about 3.8 fF/um2 of
quad area. At 1566 um2 a device (the plan's offset area) C_G was 11.8 pF and
the crossover 20 MHz. The non-dominant poles do not move with it: the X
node (g_t/C_X, the amplifier's input gate), the amplifier's fold and mirror
nodes, and the M1 cascode node, all between 170 and 350 MHz. In common mode
the quad's tail node s2 follows the gates, bootstrapping M3/M4, and M17's
resistance lets s1 follow them through the gate-to-well capacitance: the
common-mode margin was worse than the differential one.

**What was done (first cut).**
- Quad at 600 um2 a device (W/L 2400, L = 0.5): C_G 4.4 pF; the quad's
  offset rises to 2.4 mV per cell (sizing/gm_cell.py, [sizing: offset]).
- Amplifier input pair at W/L 200 (50 um2), 30 uA each; its load mirror at
  W/L 16 (short and narrow, 30 uA) to keep the mirror pole near 300 MHz.
- A 3 pF nfet gate capacitor on s1 and a 1.4 pF MIM on each gate node: the
  common-mode margin then exceeds the differential one.
- Result (benches/core_loop.sp, tt, schematic): differential crossover
  40 MHz with 54 deg at code 127 and 48 MHz with 47 deg at code 0; common
  mode 79-83 deg; Gm lags 27 deg at 20 MHz (phase_err_deg).
- The ladder absorbs the lag: sizing/ladder.py chooses the node capacitors
  and lead resistors from the cell's measured two-port so that the full-
  code response is Butterworth to 1.5 fc (a terminating cell with delay tau
  is a negative capacitance Gm tau at its node; the gyrator's delays are a
  negative series resistance of the inductor). benches/ac.sp, tt: fc
  27.4 MHz and 0.22 MHz, 17.8 and 20.3 dB at twice the cutoff.

**Still open.** The lag is fixed in time while fc scales with code, so the
compensation is exact at one code and drifts with the loop's crossover over
corners (gm_a with temperature, C_G with process, V_cm with the resistor).
The plan's 2 deg budget (R5) is not met (attempt 1 of 3). Levers for the
next issue: amplifier current that tracks I_t (the lag then scales with
1/fc and a fixed compensation holds at every code), source-follower-
buffered amplifier inputs (C_X down about 3x, nfet input pair), a smaller
gate load through an nfet-quad arrangement is not open (the triode and the
quad's polarity fix the pfet quad).
