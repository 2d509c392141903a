Design review cases that held
=============================

Cases from the second review of the plan (nothing simulated by the review)
that a run here showed to hold, each kept as a check of the project.

Core loop: both amplifier loops open together
---------------------------------------------

Each cell has two core amplifier loops that share the quad's source node
(through M17) and its tail node. Breaking one loop while the other stays
closed reads the margin of a loop that the signal never uses: the
differential loop, which carries the signal, crosses higher and has less
margin. Run (benches/core_loop.sp netlist, tt, schematic): with one loop
open the margin read 68.6 deg at code 127 and 66.8 deg at code 0; with
both open, injected differentially, 53.9 and 47.3 deg; in common mode 79.4
and 82.8 deg. The core loop bench opens both loops, injects differentially
and then in common mode, and prints the smaller margin as
``core_loop.pm_deg``, the locked row core_loop_pm; the project row
core_loop_pm_cm also holds the common-mode margin on its own.
