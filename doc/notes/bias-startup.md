# The tune DAC took tens of microseconds to start

**What failed.** The DAC had not started 3 us into the function bench
(supply ramped from 0 to 1.8 V in 1 us, iref on from t = 0, every node at
0 V, code 127, schematic). v(iunit) was 0.08 V and v(idac) 1.70 V, so
every itune pin sat near 40 mV and the Gm cells' tails carried nothing. A
run of lwt_bias and lwt_dac7 alone with cell loads (schematic) showed the
same start-up time, about 60 us at code 127 and longer at code 0.

**Cause.** Two gate lines were slow.
- The DAC's unit gate line (iunit) held 129 units of nfet W=1 L=20, about 11 pF. Its
  only current was the 0.2 uA of the one-unit reference diode, so it needed tens of
  us to charge.
- The itune fan-out's pfet gate line (idac) starts at V_SG = 0, because its gates
  rise with vdd. It gets its V_SG only from the charge that the DAC pulls out of it,
  about 1.8 pF x 0.8 V. At code 0 the DAC sinks only one unit, so this took 3-4 us.
  After that the line still settles with tau = C_line/gm, where gm is that of a
  diode carrying one DAC unit: about 1.2 us with the first cut's W=100 L=2 units.

**Fix** (`sizing/dac_bias.py` prints the figures).
- The DAC unit current is now 0.4 uA, on nfet W=1 L=14 units (sigma 0.80%). The
  reference is 50 units, fed 20 uA by four pfet units of vbp. The line (about 16 pF)
  now charges in 0.6-0.7 us, with tau near 0.1 us.
- The fan-out diode is 4 units, so itune = idac/4. The units are pfet W=50 L=1, with
  lvt cascodes W=12.5 L=0.5. At code 0 the idac line has tau of about 0.22 us.
  The cost is matching: 1.43% per cell at full code and 1.72% at code 0, against
  0.72% and 0.84% before. W=100 L=2 would take 3.4 us at code 0.
- A start-up section in lwt_bias holds a node k high until the DAC's gate
  line nears its level. A weak pull-up (three long pfets, 0.14-0.37 uA)
  works against a 5-unit detector on iunit. While k is high:
  - a 14.5 uA sink holds idac down, so the line gets its V_SG in about 0.1 us and
    later returns from the low side, the fast direction for a diode;
  - an nfet follower kicks iunit up.

  At dc, k sits below 0.1 V, with a margin of 3.9x or more over the pull-up.

**Check.** `signoff sim signoff/filter.toml dac --corner C --at code=N`
(schematic) prints settle_src_us, from vdd reaching 90% until every itune
and ibias output is within 1%:
- code 0: 0.62 us (tt), 0.70 us (slow_cold), 0.56 us (fast_hot);
- code 127: 0.55 us, 0.65 us, 0.48 us.

At code 127 the pin currents and the cells' copies follow within 0.04 us.

**Left.** At code 0 each cell's own itune line takes 8-11 us to reach 1%. That line
is a diode W=15.7 L=4 with about 530 um2 of gate on it, carrying 0.1 uA, so
tau = C nU_T/I is about 0.6 us. Even an ideal 0.1 uA source needs that long. The pin
currents at code 0 also carry that line's charging current through their 30 fF of
wire. The fix for this belongs in lwt_gm: less gate on that line, or more current
per cell.
