# Common-mode loop margin at node 1, code 0

*The first cut.* This note is about the first-cut transconductor, which the
complementary cell replaced in cells/ in this release
(doc/notes/c-in-filter.md). The first cut's blocks and the scripts that
sized it are kept in git history only, last in commit e6b194d (for example
`git show e6b194d:sizing/candidates/first_cut/lwt_gm.spice`).

**Failure.** At code 0 the common-mode loop of node 1, which carries four
cells' CMFB, read 34 deg, and node 3 read 46 deg at code 127
(benches/cm_loop.sp, tt, schematic). The row wants 45 deg at both end
codes.

**Cause.** The CMFB has two paths. Each pair's sense device drives both
outputs alike, which is the direct and fast path. Its reference-side device
feeds the diode D2, mirrored to the CMFB sinks, which is the slow path,
with a pole at D2 against the sinks' gates. The slow path's strength is
I_sink/(2 n U_T) whatever the pairs' current, and the direct path's is the
pairs' gm. With 12.8 uA pairs the slow path was 10 times the direct one,
and the crossover fell in the dip between the D2 pole and the point where
the direct path takes over. At code 0 a path that does not scale with the
code also raises the loop gain near crossover. The cells' inputs on node 1
carry the node's common mode to the quad's gates, which couple to the
outputs through M3/M4's gate-drain capacitance.

**Fix.** The pair tails went up 2.5 times (32 uA each, 2.5/16 of the
quad's tail) and the CMFB sinks to L = 2 (gates 0.55 pF, the D2 pole 4
times higher). The same bench then read 57 deg at code 0 (node 1) and
79 deg at code 127 (node 3), at tt on the schematic. The cost is 38 uA a
cell and the sinks' output conductance.
