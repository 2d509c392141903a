# lizwidetune: the filter's main job, its tests, and the longer records.
#
#   make sim       the filter's AC response at both end codes and its
#                  function (power-up, three tones) at tt, through signoff
#   make test      what CI runs: pytest, then signoff run on the whole
#                  configuration, then the pending list
#   make sizing    the sizing scripts (block runs at tt)
#   make gm-sweep  one cell's Gm at codes 0, 64 and 127 against F I_t/V_cm (R1)
#   make plots     the datasheet's curves (doc/plots/*.png) from a tt run
#
# signoff (the project's sign-off tool) must be on PATH; only a last line of
# SIGNOFF PASS is signed off.

PYTHON ?= python3
CONFIG := signoff/filter.toml

.PHONY: sim test pytest signoff pending sizing gm-sweep plots

sim:
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) function --corner tt

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

sizing:
	$(PYTHON) sizing/gm_cell.py
	$(PYTHON) sizing/ladder.py
	$(PYTHON) sizing/dac_bias.py

gm-sweep:
	$(PYTHON) sizing/gm_sweep.py

plots:
	$(PYTHON) doc/plots/make_plots.py

# one cell of each candidate in sizing/candidates at the four locked corners
.PHONY: cell-budget
cell-budget:
	$(PYTHON) sizing/cell_budget.py sizing/candidates/*/candidate.toml
