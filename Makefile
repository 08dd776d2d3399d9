# ullage-track: the project's commands. `signoff` (a tool the project needs, on PATH) is the sign-off.
SIGNOFF ?= signoff
CONFIG  := signoff/ullage.toml
LANES   := signoff/lanes.toml
PYTHON  ?= python3
# the Python packages that the project imports, pinned (requirements.txt); installed once per
# requirements.txt into the interpreter that runs the benches' post scripts (design review C1)
DEPS    := build/.deps-installed

.PHONY: sim test deps pytest signoff layout tables plots clean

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

# gm/ID and delay tables from ngspice sweeps of the kit's models (sizing/README.md).
tables: $(DEPS)
	$(PYTHON) -m sizing.gmid
	$(PYTHON) -m sizing.delay

clean:
	rm -rf build spec
