# Maksin: make tone runs the whole circuit at typical; make test is what CI runs
SIGNOFF ?= signoff
CONFIG := signoff/maksin.toml
ARRAY_CONFIG := signoff/tap_array.toml
VENV := build/venv

# the benches' post scripts and the tests run on the project's own Python packages
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test venv unit gds signoff tone blocks clock-stop triangle duty crossings skew array-rc records clean

test: venv unit rtl-test model-test gds signoff

include model/model.mk
include rtl/rtl.mk

venv: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir numpy pytest matplotlib klayout
	touch $@

unit:
	python3 -m pytest tests -q

gds:
	mkdir -p build/gds
	python3 layout/tap_array.py build/gds/tap_array.gds

# the model and yield benches call the model's Verilator runner
signoff: model-bin
	$(SIGNOFF) run $(ARRAY_CONFIG)
	$(SIGNOFF) run $(CONFIG)

tone: venv gds
	$(SIGNOFF) sim $(CONFIG) tone --corner tt --out build/tone_tt

blocks: venv gds
	$(SIGNOFF) sim $(CONFIG) stage loop cell cell_timing pulse charge_pump detector --corner tt --samples 0 --out build/blocks_tt

# runs outside CI, recorded in doc/runs.md
OUTSIDE := benches/outside_ci.toml
CROSSINGS := ss_cold_1v98,ff_hot_1v62,ss_cold_passives_low,ff_hot_passives_high

clock-stop: gds
	$(SIGNOFF) sim $(OUTSIDE) clock_stop --corner tt,ss_cold,ss_hot --out build/clock_stop

# the tone rows judge a sine, so signoff sim reports the triangle's HD3 as missed;
# the figures it prints are what is recorded
triangle: venv gds
	-$(SIGNOFF) sim $(CONFIG) tone --corner tt,ss_hot --at tri_mode=1 --out build/triangle

duty: venv gds
	-$(SIGNOFF) sim $(CONFIG) tone --corner tt --at duty=0.48,0.52 --out build/duty

crossings: gds
	-$(SIGNOFF) sim $(OUTSIDE) stage loop cell charge_pump detector --corner $(CROSSINGS) --samples 0 --out build/crossings

# the detector and the cell pulses at process skew, 1.8 V and 27 C
skew:
	$(SIGNOFF) sim $(OUTSIDE) detector pulse --corner sf,fs --out build/skew

# the array extracted with capacitance only, then with resistance too, at typical
array-rc: venv gds
	$(SIGNOFF) sim benches/outside_array.toml array array_currents --corner tt --out build/array_c
	$(SIGNOFF) sim benches/outside_array_rc.toml array array_currents --corner tt --out build/array_rc

# model records from the model bench's parameters of the last sign-off run
RECORDS_RUN ?= build/signoff/maksin

records: venv model-bin
	mkdir -p build/records
	iverilog -g2012 -o build/records/print_masks.vvp rtl/maksin_pkg.sv tools/print_masks.sv
	python3 tools/model_records.py $(RECORDS_RUN) > build/records/records.md
	cat build/records/records.md

clean:
	rm -rf build
