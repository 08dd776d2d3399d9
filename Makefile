# ullage-track: the project's commands. `signoff` (a tool the project needs, on PATH) is the sign-off.
SIGNOFF ?= signoff
CONFIG  := signoff/ullage.toml
LANES   := signoff/lanes.toml
PYTHON  ?= python3
# the Python packages that the project imports, pinned (requirements.txt); installed once per
# requirements.txt into the interpreter that runs the benches' post scripts (design review C1)
DEPS    := build/.deps-installed

.PHONY: sim test deps pytest signoff layout tables plots datasheet clean logic flow

# The typical chain bench: single-lane SFDR at 30 MHz, tt, printed with all its figures.
sim: $(DEPS) layout
	$(SIGNOFF) sim $(CONFIG) sfdr30 --corner tt

# The README's test command: the measurement code's tests, then the sign-off runs: the drawn lanes
# (DRC, LVS, extraction, their bandwidth row) before the chain, which simulates their extraction.
test: pytest signoff

deps: $(DEPS)
$(DEPS): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

pytest: $(DEPS)
	$(PYTHON) -m pytest -q tests

signoff: $(DEPS) layout
	@echo "== signoff/pending (figures not yet met, parts not yet built)"
	@cat signoff/pending
	$(SIGNOFF) run $(LANES)
	$(SIGNOFF) run $(CONFIG)

# th_lanes drawn by its gdstk script: build/gds/th_lanes.gds; then Magic's extraction of it (signoff
# extract: build/extracted/th_lanes.spice, every finger a device) and the same netlist with each
# device's fingers as one instance with m (layout/merge_fingers.py), which the benches simulate
layout: $(DEPS)
	$(PYTHON) layout/th_lanes.py
	$(SIGNOFF) extract $(LANES) th_lanes -D lanes_netlist=
	$(PYTHON) layout/merge_fingers.py build/extracted/th_lanes.spice build/extracted/th_lanes_merged.spice

# The correction logic's bench by hand: rtl/ti_correct.sv under Icarus and Verilator against its twin
# model/correct.py, every case in tests/cases/ti_correct/ (benches/ti_correct.py); run folder build/dev/logic.
logic: $(DEPS)
	$(SIGNOFF) sim $(CONFIG) logic --out build/dev/logic

# ti_correct through OpenROAD-flow-scripts on SG13G2, synthesis to the final report (flow/run.py, the
# `flow` bench of signoff/ullage.toml): every output in build/flow, the figures printed at the end
flow:
	$(PYTHON) flow/run.py build/flow

# gm/ID and delay tables from ngspice sweeps of the kit's models (sizing/README.md).
tables: $(DEPS)
	$(PYTHON) -m sizing.gmid
	$(PYTHON) -m sizing.delay

# The datasheet's generated parts from a sign-off run folder: the table in docs/datasheet.md
# (docs/make_datasheet.py) and the plots in docs/plots (make_plots.py; the SFDR sweep's CSV is
# docs/plots/sfdr_sweep.py's, the layout's PNG layout/plot_layout.py's). The run is named by the commit
# that made it and its date (default: the day its report.json was written), e.g.
#   make datasheet RUN=build/signoff/ullage COMMIT=2bb3f5f DATE=2026-12-20
RUN    ?= build/signoff/ullage
COMMIT ?= $(shell git rev-parse --short HEAD)
DATE   ?=
datasheet: $(DEPS)
	$(PYTHON) docs/make_datasheet.py $(RUN) --commit $(COMMIT) $(if $(DATE),--date $(DATE))
	$(PYTHON) docs/plots/make_plots.py $(RUN)/spec --commit $(COMMIT) $(if $(DATE),--date $(DATE))

clean:
	rm -rf build spec
