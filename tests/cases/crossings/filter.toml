# Configuration of the crossings runner's tests: two cells, three benches.
name = "crossings-cases"

[[cell]]
name = "lwt_gm"
schematic = ["cells/lwt_gm.spice", "cells/lwt_vicore.spice"]

[[cell]]
name = "lwt_bias"
schematic = ["cells/lwt_bias.spice"]

[[bench]]
name = "divider"
deck = "tests/cases/crossings/divider.sp"
post = "cat $SIGNOFF_DIR/half.txt"

[[bench]]
name = "silent"
deck = "tests/cases/crossings/silent.sp"

[[bench]]
name = "model"
command = "true"
cell = "lwt_gm"
