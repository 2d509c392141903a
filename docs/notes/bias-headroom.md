# The idac pin had no room for the DAC at 1.62 V cold

**What failed.** The first sizing of the itune fan-out (lwt_bias) took a pfet_01v8
mirror unit of W/L 8-12 at L = 4 (64-192 um2, chosen for mismatch). The DAC sinks
its current from the pfet diode of that mirror, so the idac pin sits at
vdd - V_SG(diode). Single-device runs (sizing/dac_bias.py's test structures, ss,
-20 C) gave V_SG = 1.32 V (W=32 L=4) and 1.28 V (W=48 L=4) at 12.8 uA per
unit: idac would sit at 0.30-0.34 V at 1.62 V. The DAC's cascoded nfet output needs
0.29 V there (unit V_DS 0.25 V plus the cascode's vdsat and the switch), so the
full-code current would have lost its cascode and the top codes their accuracy at
slow_cold. A pfet V_SG of 1.0-1.1 V holds only at low density: at 12.8 uA the
pfet_01v8 is far from weak inversion unless W/L is about 50.

**Cause.** The pfet_01v8's specific current is small (IC about 1 at 64 nA per
square), so a W/L chosen for area put 12.8 uA into strong inversion, and the high
threshold at ss and -20 C adds the rest.

**Fix.** The itune unit is W=100 L=2 (W/L 50, 200 um2): V_SG 1.175 V at slow_cold
and full code, so idac sits at 0.445 V, 0.15 V above what the DAC needs; the area
still gives sigma(I) 0.72% per cell. The cascodes of every pfet mirror are
pfet_01v8_lvt with the gate on the mirror gate, which leaves the mirror device
0.39-0.56 V of V_SD and still lets the itune pin reach 1.14 V at slow_cold.

**Check.** `signoff sim signoff/filter.toml dac --corner slow_cold --at code=127`
prints idac_v = 0.445 and itune_err_pct = 0.0005; the `[sizing: headroom]` block of
`python3 sizing/dac_bias.py` prints the levels against the needs at each corner.
