PYTHON ?= python3
CONFIG := signoff/lna.toml
RUNS := runs/runs.toml
CORNERS := tt ss_hot ss_cold ff_cold ss_hot_caplow
STAMP := build/.setup

.PHONY: setup test signoff esd trim tester_step sweep curves crossings runs nf_known_answer model model_wide plots datasheet layout antenna layout_plot clean

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	mkdir -p build && touch $@

setup: $(STAMP)

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP) layout
	signoff run signoff/lna_core.toml
	signoff run $(CONFIG)
	signoff run signoff/lna_crossings.toml

# TESTER AT EVERY CORNER
trim: $(STAMP)
	$(PYTHON) -m quotabias.record trim $(CONFIG) runs/trim.csv $(CORNERS)

# TESTER'S SHORT TRANSIENT AGAINST THE 20 NS ONE
tester_step: $(STAMP)
	$(PYTHON) -m quotabias.record tester_step $(RUNS) runs/tester_step.csv $(CORNERS) --jobs=3

# RECORDED RUNS OUTSIDE CI
sweep: $(STAMP)
	$(PYTHON) -m quotabias.record sweep $(RUNS) runs/code_sweep.csv $(CORNERS)

curves: $(STAMP)
	$(PYTHON) -m quotabias.record curves $(RUNS) runs/curves.csv $(CORNERS)

runs: trim sweep curves crossings nf_known_answer esd
	rm -f runs/p1db_codes.csv
	$(PYTHON) -m quotabias.record p1db_fixed $(RUNS) runs/p1db_codes.csv tt --at=fixed_code=0
	$(PYTHON) -m quotabias.record p1db_fixed $(RUNS) runs/p1db_codes.csv tt --at=fixed_code=15
	rm -f runs/overload.csv
	$(PYTHON) -m quotabias.record overload $(RUNS) runs/overload.csv $(CORNERS) --at=fixed_code=15
	$(PYTHON) -m quotabias.record overload $(RUNS) runs/overload.csv tt --at=fixed_code=8
	$(PYTHON) -m quotabias.record overload $(RUNS) runs/overload.csv ss_cold --at=fixed_code=2
	$(PYTHON) -m quotabias.record overload $(RUNS) runs/overload.csv ff_cold --at=fixed_code=3
	$(PYTHON) -m quotabias.record open $(CONFIG) runs/open_pins.csv tt
	rm -f runs/oppoint.csv
	$(PYTHON) -m quotabias.record oppoint $(RUNS) runs/oppoint.csv tt --schematic
	$(PYTHON) -m quotabias.record oppoint $(RUNS) runs/oppoint.csv tt --at=code=8 --schematic
	{ echo "noise shares at tt, trimmed code 8, schematic, made by make runs (signoff sim runs/runs.toml oppoint --corner tt --at code=8 --schematic)"; \
	  cat build/signoff/runs.sim.oppoint/spec/oppoint/tt_code_8.0/post.log; } > runs/noise_shares_tt.txt
	$(PYTHON) -m quotabias.record settle $(RUNS) runs/settle.csv tt
	rm -f runs/power_up.csv
	$(PYTHON) -m quotabias.record power_up $(RUNS) runs/power_up.csv $(CORNERS) --schematic --jobs=3
	$(PYTHON) -m quotabias.record trim_levels $(RUNS) runs/trim_levels.csv $(CORNERS)
	$(PYTHON) -m quotabias.record bias_op $(RUNS) runs/bias_op.csv $(CORNERS) --schematic
	rm -f runs/gain_corners.csv
	$(PYTHON) -m quotabias.record oppoint runs/gain_corners.toml runs/gain_corners.csv --schematic tt_cold tt_hot \
	  tt_res_high_cap_high tt_res_high_cap_low tt_res_low_cap_high tt_res_low_cap_low ss_typical ff_typical tt_low_supply

# INPUT ESD ON THE SCHEMATIC
# The diodes' instance names and the HBM probes are the schematic's.
esd: $(STAMP)
	rm -f runs/esd.csv
	$(PYTHON) -m quotabias.record esd_hbm $(RUNS) runs/esd.csv $(CORNERS) --schematic --jobs=3
	$(PYTHON) -m quotabias.record esd_cap $(RUNS) runs/esd.csv $(CORNERS) --schematic --jobs=3
	$(PYTHON) -m quotabias.record esd_hbm runs/crossings.toml runs/esd.csv ff_hot_low ss_cold_low ff_cold_high --schematic --jobs=3
	$(PYTHON) -m quotabias.record esd_cap runs/crossings.toml runs/esd.csv ff_hot_low ss_cold_low ff_cold_high --schematic --jobs=3

# CROSSINGS OF THE CORNER RANGES
crossings: $(STAMP)
	rm -f runs/crossings.csv
	for bench in trim sparam noise p1db stability sweep; do \
	  $(PYTHON) -m quotabias.record $$bench runs/crossings.toml runs/crossings.csv ff_hot_low ss_cold_low ff_cold_high || exit 1; \
	done

# 6.02 DB PAD AT 85 C, WHICH MUST READ 6.73 DB
nf_known_answer: $(STAMP)
	rm -rf build/nf_known_answer && mkdir -p build/nf_known_answer
	cp tests/cases/pad_noise_85c.cir tests/cases/pad_pi.inc build/nf_known_answer/
	sed -i 's#../../benches/#$(CURDIR)/benches/#' build/nf_known_answer/pad_noise_85c.cir
	cd build/nf_known_answer && ngspice -b pad_noise_85c.cir > ngspice.log 2>&1
	{ echo "command,figure,value"; SIGNOFF_DIR=build/nf_known_answer $(PYTHON) -m quotabias.post noise \
	  | sed 's/^\(.*\) = \(.*\)$$/ngspice -b tests\/cases\/pad_noise_85c.cir then python3 -m quotabias.post noise,\1,\2/'; } > runs/nf_known_answer.csv

# MODEL AT EVERY CORNER
model: $(STAMP) layout
	$(PYTHON) -m quotabias.record model $(CONFIG) runs/model_fit.csv $(CORNERS) --jobs=4

# MODEL OVER A WIDER SET, OUTSIDE CI
model_wide: $(STAMP) layout
	$(PYTHON) -m quotabias.record model_wide $(RUNS) runs/model_wide.csv $(CORNERS) --jobs=4

plots: $(STAMP)
	$(PYTHON) -m quotabias.plots

# DRAWN CORE
# Magic returns zero when the script fails, so the old GDS is removed first and its absence fails.
PDK_ROOT ?= /opt/pdk
layout:
	mkdir -p build/layout
	rm -f build/layout/lna_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lna_core.tcl > build/layout/magic.log 2>&1
	test -s build/layout/lna_core.gds

# ANTENNA CHECK ON THE DRAWN CORE
# Magic's own rules with the kit's rcfile. The count is taken from the log, since Magic exits
# with zero when the check could not run.
antenna:
	rm -rf build/antenna && mkdir -p build/antenna
	cd build/antenna && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/antenna.tcl > magic.log 2>&1
	@grep '^antenna error ' build/antenna/magic.log || true
	@grep -q '^antennacheck finished' build/antenna/magic.log || { echo "antenna: the check did not run, see build/antenna/magic.log"; grep '^antenna: ' build/antenna/magic.log; exit 1; }
	@count=$$(sed -n 's/^antenna errors: \([0-9][0-9]*\)$$/\1/p' build/antenna/magic.log); \
	  test -n "$$count" || { echo "antenna: no error count in build/antenna/magic.log"; exit 1; }; \
	  test "$$count" -eq 0 || { echo "antenna: $$count errors on lna_core"; exit 1; }; \
	  echo "antenna: lna_core passes"

layout_plot: layout
	klayout -zz -r layout/plot.py

# DATASHEET FROM THE LAST SIGNOFF RUN AND THE RECORDED RUNS
datasheet: $(STAMP)
	$(PYTHON) -m quotabias.datasheet

clean:
	rm -rf build spec
