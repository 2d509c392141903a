# IM3 limited by the CMFB sinks at the lowest output swing

**Failure.** benches/im3.sp at tt, code 127: -34.8 dBc against the -35 dBc
row (two tones of 200 mVpp differential each at 8 and 9 MHz).

**Cause.** The CMFB-driven sinks (W/L 25, 78 uA, IC about 3) needed about
0.14 V of V_DS; with 100 mV peak a side on a 0.25 V output they dipped into
triode at the swing's bottom. Doubling their W/L was the test: the same
bench on a copy read -38.9 dBc.

**Fix.** CMFB sinks at W/L 50 (W=100 L=2, V_DS(sat) about 0.11 V), D2 scaled
with them. After the change (signoff run, schematic): IM3 -39.0 dBc at tt;
the common-mode loop's margin 48.6 deg worst (tt, code 0). IM3 misses at
the corners (-32.5 dBc slow_cold, -29.5 dBc fast_hot) with the ladder's
peaking there (signoff/pending).
