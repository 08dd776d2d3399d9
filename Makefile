# ullage-track: the project's commands. `signoff` (a tool the project needs, on PATH) is the sign-off.
SIGNOFF ?= signoff
CONFIG  := signoff/ullage.toml
LANES   := signoff/lanes.toml
PYTHON  ?= python3
# the Python packages that the project imports, pinned (requirements.txt); installed once per
# requirements.txt into the interpreter that runs the benches' post scripts (design review C1)
DEPS    := build/.deps-installed

.PHONY: sim test deps pytest signoff layout rc tables plots datasheet clean logic flow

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

# The drawn lanes' wire resistance, once outside CI, on whatever build/gds/th_lanes.gds `make layout` last
# drew: Magic's RC extraction through a configuration made here from signoff/lanes.toml (CI runs every one
# in signoff/), the resistance from each switch to each MIM unit, and the track bench at RC_CORNERS on
# the C netlist and on the RC one with resistance kept on the sampling loop's nets (layout/loop_resistance.py).
# RC_JOBS cores (a corner each); report in build/rc/report.txt.
RC_DIR     := build/rc
RC_CORNERS ?= tt,ss_hot
RC_JOBS    ?= 2
rc: $(DEPS)
	@test -f build/gds/th_lanes.gds || { echo "rc: no build/gds/th_lanes.gds; run make layout"; exit 1; }
	@test build/extracted/th_lanes_merged.spice -nt build/gds/th_lanes.gds || { echo "rc: the C netlist is older than the GDS; run make layout"; exit 1; }
	rm -rf $(RC_DIR) build/dev/track-c build/dev/track-rc
	mkdir -p $(RC_DIR)
	{ echo '# made by make rc from signoff/lanes.toml: RC extraction and the track bench'; \
	  sed -e 's/^parasitics = "c"$$/parasitics = "rc"/' -e '/^ *#/d' $(LANES); \
	  printf '\n[[bench]]\nname = "track"\ndeck = "benches/track.sp"\npost = "python3 -m measure.track"\nminutes = 40\n'; \
	} > $(RC_DIR)/lanes-rc.toml
	@grep -q '^parasitics = "rc"$$' $(RC_DIR)/lanes-rc.toml || { echo "rc: signoff/lanes.toml has no parasitics = \"c\" line to change"; exit 1; }
	$(SIGNOFF) extract $(RC_DIR)/lanes-rc.toml th_lanes -D lanes_netlist= --to $(RC_DIR) --out $(RC_DIR)/extract
	$(PYTHON) -m measure.wiring $(RC_DIR)/th_lanes.spice > $(RC_DIR)/wiring.txt
	$(PYTHON) layout/loop_resistance.py $(RC_DIR)/th_lanes.spice $(RC_DIR)/th_lanes_loop.spice
	$(SIGNOFF) sim $(RC_DIR)/lanes-rc.toml track --corner $(RC_CORNERS) -j $(RC_JOBS) --out build/dev/track-c \
	  -D lanes_netlist=build/extracted/th_lanes_merged.spice
	$(SIGNOFF) sim $(RC_DIR)/lanes-rc.toml track --corner $(RC_CORNERS) -j $(RC_JOBS) --out build/dev/track-rc \
	  -D lanes_netlist=$(RC_DIR)/th_lanes_loop.spice
	$(PYTHON) -m measure.lanes_report --wiring $(RC_DIR)/wiring.txt --run c=build/dev/track-c \
	  --run rc=build/dev/track-rc --corners $(RC_CORNERS) > $(RC_DIR)/report.txt
	@cat $(RC_DIR)/report.txt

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
