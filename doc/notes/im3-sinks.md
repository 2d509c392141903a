# IM3 limited by the CMFB sinks at the lowest output swing

*The first cut.* This note is about the first-cut transconductor, which the
complementary cell replaced in cells/ in this release
(doc/notes/c-in-filter.md). The first cut's blocks and the scripts that
sized it are kept in git history only, last in commit e6b194d (for example
`git show e6b194d:sizing/candidates/first_cut/lwt_gm.spice`).

**Failure.** IM3 read -34.8 dBc against the -35 dBc row at tt, code 127
(benches/im3.sp, two tones of 200 mVpp differential each at 8 and 9 MHz,
schematic).

**Cause.** The CMFB-driven sinks (W/L 25, 78 uA, IC about 3) needed about
0.14 V of V_DS. With 100 mV peak a side on a 0.25 V output they dipped into
triode at the bottom of the swing. The same bench on a copy with their W/L
doubled read -38.9 dBc.

**Fix.** The CMFB sinks are at W/L 50 (W=100 L=2, V_DS(sat) about 0.11 V),
and D2 is scaled with them. After the change the signoff run (schematic)
read -39.0 dBc at tt, and the common-mode loop's worst margin was 48.6 deg
(tt, code 0). IM3 misses at the other corners (-32.5 dBc at slow_cold,
-29.5 dBc at fast_hot), where the ladder peaks (signoff/pending).
