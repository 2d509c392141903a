# Offset-sized fixed sinks loaded the ladder nodes

*The first cut.* This note is about the first-cut transconductor, which the
complementary cell replaced in cells/ in this release
(doc/notes/c-in-filter.md). The first cut's blocks and the scripts that
sized it are kept in git history only, last in commit e6b194d (for example
`git show e6b194d:sizing/candidates/first_cut/lwt_gm.spice`).

**Failure.** With the fixed output sink pair at the plan's 900 um2 (W=105
L=8.5), one cell output measured 0.55 pF (the two-port run of
sizing/ladder.py, commit e6b194d, tt, schematic). Node 1 carries four
outputs, so it had 2.2 pF of pins against a whole node capacitance Cu of
about 1.8 pF for a 28-30 MHz cutoff, and the cutoff could not have reached
its target.

**Cause.** The sink's drain-side capacitance (C_dd 0.36 pF at 900 um2,
long channel, 0.25 V drain) is set by its area, which the plan chose for
offset. At 0.4 I_t the sink's mismatch reaches the input as only about
0.3 mV at that area.

**Fix.** The fixed sinks are at 200 um2 (W=50 L=4), with an offset share of
about 0.6 mV, and the cell's output is 0.25-0.38 pF with the CMFB parts.
The CMFB-driven sinks went from L=2 to L=4 (gds 25 to 10 uS) and back to
L=2 for the common-mode loop (doc/notes/cm-loop.md). The cell's output
conductance is about 30 uS, and the filter's dc gain read -2.6 dB
(`signoff sim signoff/filter.toml ac --corner tt --at code=127`,
schematic).
