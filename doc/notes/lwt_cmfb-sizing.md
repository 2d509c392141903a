# lwt_cmfb: output sinks and common-mode feedback

*The first cut.* This note is about the first-cut transconductor, which the
complementary cell replaced in cells/ in this release
(doc/notes/c-in-filter.md). The first cut's blocks and the scripts that
sized it are kept in git history only, last in commit e6b194d (for example
`git show e6b194d:sizing/candidates/first_cut/lwt_gm.spice`).

Each output of lwt_gm sources I_t from the quad (M3/M4 in lwt_mult), and
lwt_cmfb takes it back in two sink pairs. A fixed matched pair carries
0.4 I_t, with its gates on the cell's nfet I_t line (vbn, the gate of
lwt_mult's itune diode), outside the loop. A pair driven by the CMFB takes
the rest.

## Fixed sinks

The fixed share stays at or below 0.4 I_t because of the power-up case of a
ladder node held near 0 V. There only the two input cells source current
into node 1 (2 I_t a side) while its four cells' sinks pull. Four fixed
pairs take 1.6 I_t, less than 2 I_t, and the CMFB-driven share falls to
zero at a low common mode. Runs with the ladder nodes held at 0 V started
even with a 0.75 I_t share (doc/notes/startup-deadlock.md), and the design
keeps 0.4 I_t all the same.

The pair is W=50 L=4 (W/L 12.5, 3.18 times the itune diode's), 41 uA at
full code, at IC about 3 and V_DS(sat) about 0.13 V against 0.2 V at the
lowest output swing. Its area, 200 um2, is set by the output capacitance. At
900 um2 a sink put 0.36 pF on each output, and node 1 carries four outputs
against a whole capacitance of about 1.7 pF. At 0.4 I_t the sinks' mismatch
reaches the input as only about 0.6 mV at 200 um2
(doc/notes/output-capacitance.md).

## Common-mode feedback

Two pfet pairs compare cmsp and cmsn with vcm. Each pair's sense device is
split into two equal fingers with their drains on outp and outn, so its
current reaches both outputs alike. This is the direct, fast path, and it
has no differential term. Each pair's vcm-side device feeds the nfet diode
D2, whose mirror is the CMFB-driven sink pair. This is the slow path, with
the full range. A rise of the output common mode cuts the injection and
raises the sinks' current, so both paths are negative feedback.

The direct path's strength is the pairs' gm, and so their current. The slow
path's is fixed by the sinks' current (I_sink/I_D2 times gm). The pair
tails are 2.5/16 of the quad's 2 I_t tail, 32 uA each. With 12.8 uA tails
the slow path was 10 times the direct one, and node 1's loop had 34 deg of
margin at code 0 (benches/cm_loop.sp, tt, doc/notes/cm-loop.md). The
signoff run read 48.6 deg at code 0 and 76.3 deg at code 127 (tt, worst
node, schematic). Each pair is W/L 200 at 16 uA, at IC about 0.5 in weak
inversion, with its gates at 0.25 V and its sources near 1.25 V.

The CMFB-driven sinks are 2.43 times D2, which takes the two vcm-side
halves (32 uA). Their nominal current is 78 uA, I_t plus 16 uA of injection
minus the 41 uA fixed share, and the loop trims it to what the quad's tail
gives. At W/L 50 (IC about 1.5) V_DS(sat) is near 0.11 V, so at the lowest
output swing (0.15 V, two 8-9 MHz tones of 100 mV peak) they stay out of
triode. At W/L 25 they did not, and IM3 read -34.8 dBc against -38.9 dBc at
W/L 50 (benches/im3.sp, tt, schematic, doc/notes/im3-sinks.md). L = 2 keeps
their gates (about 1.1 pF each) small, so the slow path's pole at D2 stays
high. The cost is their output conductance, about 25 uS at a 0.25 V output
and most of the cell's loss. At L = 4 the node-1 loop's margin at code 0
fell below 45 deg.
