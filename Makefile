PYTHON ?= python3
CONFIG := signoff/lna.toml
RUNS := runs/runs.toml
CORNERS := tt ss_hot ss_cold ff_cold
STAMP := build/.setup

.PHONY: setup test signoff trim sweep runs plots clean

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

setup: $(STAMP)

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP)
	signoff run $(CONFIG)

# TESTER AT EVERY CORNER
trim: $(STAMP)
	$(PYTHON) -m quotabias.record trim $(CONFIG) runs/trim.csv $(CORNERS)

# RECORDED RUNS OUTSIDE CI
sweep: $(STAMP)
	$(PYTHON) -m quotabias.record sweep $(RUNS) runs/code_sweep.csv tt ss_hot ss_cold ff_cold

runs: trim sweep
	$(PYTHON) -m quotabias.record p1db_code00 $(RUNS) runs/p1db_codes.csv tt
	$(PYTHON) -m quotabias.record p1db_code15 $(RUNS) runs/p1db_codes.csv tt
	$(PYTHON) -m quotabias.record open $(CONFIG) runs/open_pins.csv tt

plots: $(STAMP)
	$(PYTHON) -m quotabias.plots

clean:
	rm -rf build spec
