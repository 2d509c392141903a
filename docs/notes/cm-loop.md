# Common-mode loop margin at node 1, code 0

**Failure.** benches/cm_loop.sp (tt) read 34 deg at node 1 at code 0 (four
cells' CMFB on one node), 46 deg at node 3 at code 127: the row wants 45 at
both end codes.

**Cause.** The CMFB has two paths: each pair's sense device drives both
outputs alike (direct, fast), and its reference-side device feeds the
diode D2, mirrored to the CMFB sinks (slow: a pole at D2 against the sinks'
gates). The slow path's strength is I_sink/(2 n U_T) whatever the pairs'
current, the direct path's is the pairs' gm: with 12.8 uA pairs the slow
path was 10x the direct one, and the crossover fell in the dip between the
D2 pole and the point where the direct path takes over. At code 0 a path
that does not scale with code (the cells' inputs on node 1 carry the
node's common mode to the quad's gates, which couple to the outputs through
M3/M4's gate-drain capacitance) raises the loop gain near crossover.

**Fix.** Pair tails 2.5x (32 uA each, 2.5/16 of the quad's tail) and the
CMFB sinks at L = 2 (gates 0.55 pF, the D2 pole 4x higher). Result
(benches/cm_loop.sp, tt, schematic): 57 deg at code 0 (node 1), 79 deg at
code 127 (node 3). Cost: 38 uA a cell, and the sinks' output conductance.
