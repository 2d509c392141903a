# A dead start with the ladder nodes at 0 V (second review, case 1)

*The first cut.* This note is about the first-cut transconductor, which the
complementary cell replaced in cells/ in this release
(doc/notes/c-in-filter.md). The first cut's blocks and the scripts that
sized it are kept in git history only, last in commit e6b194d (for example
`git show e6b194d:sizing/candidates/first_cut/lwt_gm.spice`).

**Case (read from the plan).** With fixed output sinks at 0.75 I_t, the
ladder nodes at 0 V and iref already on, node 1 gets current only from the
two input cells (2 I_t a side) while its four cells' fixed sinks take
3 I_t, so the node would stay at tens of millivolts.

**Runs.** The function bench's netlist (whole filter with lwt_bias and
lwt_dac7, code 127, tones on) was run with supply and iref on and `.ic`
holding the six ladder nodes at 0 V for the operating point, then for a
3 us transient (plain ngspice on that netlist, schematic). The table gives
the node levels at the end:

| circuit | corner | node 1 | node 2 | outputs |
|---|---|---|---|---|
| this design (fixed 0.4 I_t, CMFB injects into the outputs) | tt | 0.246 V | 0.246 V | 0.243 / 0.265 V |
| plan-like: fixed 0.75 I_t, CMFB 0.25 I_t, no injection | tt | 0.232 V | 0.220 V | 0.220 / 0.239 V |
| this design | ss, 1.62 V, -20 C, res/cap high | 0.284 V | 0.272 V | 0.274 / 0.296 V |
| plan-like | ss, 1.62 V, -20 C, res/cap high | 0.261 V | 0.250 V | 0.252 / 0.273 V |

All start. Near 0 V the fixed sinks are in triode and carry only part of
their current, node 1 rises to a few tens of millivolts, and there the
terminating cell Gs and G21 already pass part of their tails. Each step up
wakes them further, so the low state is not an equilibrium in these
circuits. The case did not show. The design keeps the fixed share at
0.4 I_t all the same, and the start-up bench starts from all nodes at 0 V
with iref on from t = 0 (`uic`).
