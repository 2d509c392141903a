# The idac pin had no room for the DAC at 1.62 V cold

**What failed.** The first sizing of the itune fan-out (lwt_bias) took a
pfet_01v8 mirror unit of W/L 8-12 at L = 4 (64-192 um2, chosen for
mismatch). The DAC sinks its current from the pfet diode of that mirror, so
the idac pin sits at vdd - V_SG(diode). Single-device runs at ss, -20 C
(the test structures of sizing/dac_bias.py, schematic) gave V_SG = 1.32 V
(W=32 L=4) and 1.28 V (W=48 L=4) at 12.8 uA per unit, which would leave
idac at 0.30-0.34 V at 1.62 V. The DAC's cascoded nfet output needs 0.29 V
there (unit V_DS 0.25 V plus the cascode's vdsat and the switch), so the
full-code current would have lost its cascode and the top codes their
accuracy at slow_cold.

**Cause.** The pfet_01v8's specific current is small (IC about 1 at 64 nA
per square). A W/L chosen for area put 12.8 uA into strong inversion, and
the high threshold at ss and -20 C added the rest. A pfet V_SG of 1.0-1.1 V
holds only at low density, and at 12.8 uA the pfet_01v8 stays far from weak
inversion unless its W/L is about 50.

**Fix.** The itune unit became W=100 L=2 (W/L 50, 200 um2). Its V_SG was
1.175 V at slow_cold and full code, so idac sat at 0.445 V, 0.15 V above
what the DAC needs, and the area gave sigma(I) 0.72% per cell. The
cascodes of every pfet mirror are pfet_01v8_lvt with the gate on the mirror
gate, which left the mirror device 0.39-0.56 V of V_SD and still let the
itune pin reach 1.14 V at slow_cold. These figures come from
sizing/dac_bias.py and the dac bench (below) with that unit, on the
schematic. The start-up fix later changed the unit to W=50 L=1
(doc/notes/bias-startup.md).

**Check.** With that unit, `signoff sim signoff/filter.toml dac --corner
slow_cold --at code=127` (schematic) printed idac_v = 0.445 and
itune_err_pct = 0.0005. The `[sizing: headroom]` block of
`python3 sizing/dac_bias.py` prints the levels against the needs at each
corner.
