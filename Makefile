# ullage-track: the project's commands. `signoff` (a tool the project needs, on PATH) is the sign-off.
SIGNOFF ?= signoff
CONFIG  := signoff/ullage.toml
PYTHON  ?= python3

.PHONY: sim test pytest signoff tables plots clean

# The typical chain bench: single-lane SFDR at 30 MHz, tt, printed with all its figures.
sim:
	$(SIGNOFF) sim $(CONFIG) sfdr30 --corner tt

# The README's test command: the measurement code's tests, then the whole sign-off run.
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "== signoff/pending (figures not yet met, parts not yet built)"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

# gm/ID and delay tables from ngspice sweeps of the kit's models (sizing/README.md).
tables:
	$(PYTHON) -m sizing.gmid
	$(PYTHON) -m sizing.delay

clean:
	rm -rf build spec
