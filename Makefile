# lizwidetune: the filter's main job, its tests, and the longer records.
#
#   make sim       the drawn lwt_gm (as make layout), then the filter's AC
#                  response at both end codes and its function (power-up,
#                  three tones) at tt, through signoff
#   make test      what CI runs: pytest, then the drawn cell from its script,
#                  signoff run on the filter and on the drawn cell, then the
#                  pending list
#   make sizing    the node capacitors from the released cell at the four
#                  locked corners, and the DAC, mirror and start-up sizing
#   make plots     the datasheet's curves (doc/plots/*.png) from a tt run
#   make code-sweep  the ac bench at tt over nine codes; fc must rise at every step
#   make cell-budget the one-cell budget of the released lwt_gm at the four
#                  locked corners (sizing/candidates/released)
#   make crossings   the shortest benches at the 16 process, supply, temperature
#                  and passive crossings (outside CI; build/crossings/table.md)
#   make pin-caps  the ladder's node MIMs less the drawn cell's pin
#                  capacitance, from the gm_cell extraction
#   make layout    the drawn lwt_gm (build/layout/lwt_gm.gds) from layout/lwt_gm.py
#   make layout-plot the drawn lwt_gm as doc/plots/lwt_gm_layout.png, after make layout
#   make model     the Verilog-A lwt_gm compiled (build/model/lwt_gm.osdi), then
#                  the model bench at tt: block runs, fit, model filter against
#                  the transistor filter
#   make model-sweep the model's records at the four locked corners: fc, 2 fc
#                  attenuation and peaking at every code beside transistor
#                  points, IM3 against input level at tt (build/model-sweep)
#
# signoff (the project's sign-off tool) must be on PATH; only a last line of
# SIGNOFF PASS is signed off.

PYTHON ?= python3
CONFIG := signoff/filter.toml

.PHONY: sim test pytest signoff pending sizing plots code-sweep crossings model model-sweep

# the filter benches simulate the drawn cell, so it is drawn first
sim: layout
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) function --corner tt

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)
	signoff run signoff/gm_cell.toml

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

sizing:
	$(MAKE) pin-caps
	$(PYTHON) sizing/dac_bias.py

plots:
	$(PYTHON) doc/plots/make_plots.py

# signoff sim exits 1 here because the end-code rows are judged at every code
# of the sweep; code_sweep.py fails on any point that is missing.
SWEEP_CODES := 0,1,3,7,15,31,63,64,127

code-sweep:
	signoff sim $(CONFIG) ac --corner tt --at code=$(SWEEP_CODES) -j 2 --out build/code-sweep || true
	$(PYTHON) benches/code_sweep.py build/code-sweep/spec/ac --codes $(SWEEP_CODES)

crossings:
	$(PYTHON) benches/crossings.py

model: layout
	mkdir -p build/model
	openvaf model/lwt_gm.va -o build/model/lwt_gm.osdi
	signoff sim $(CONFIG) model --corner tt --out build/model

model-sweep: layout
	$(PYTHON) benches/model_sweep.py --out build/model-sweep

# one released cell at the four locked corners
.PHONY: cell-budget
cell-budget:
	$(PYTHON) sizing/cell_budget.py sizing/candidates/released/candidate.toml

# the drawn cell, built from its script before every signoff run
PYTHON_EXE ?= python3
.PHONY: layout
layout:
	$(PYTHON_EXE) layout/lwt_gm.py build/layout/lwt_gm.gds

# the ladder's node MIMs from the extracted cell's pins
.PHONY: pin-caps
pin-caps: layout
	signoff run signoff/gm_cell.toml --only pex
	$(PYTHON) sizing/ladder_prototype.py build/signoff/gm_cell/netlists/lwt_gm.spice

# the drawn cell for the datasheet
.PHONY: layout-plot
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/lwt_gm.gds lwt_gm doc/plots/lwt_gm_layout.png
