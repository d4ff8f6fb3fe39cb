# Maksin: make tone runs the whole circuit at typical; make test is what CI runs
SIGNOFF ?= signoff
CONFIG := signoff/maksin.toml
ARRAY_CONFIG := signoff/tap_array.toml
VENV := build/venv

# the benches' post scripts and the tests run on the project's own Python packages
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test venv unit gds signoff tone blocks clock-stop triangle clean

test: venv unit gds signoff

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

signoff:
	$(SIGNOFF) run $(ARRAY_CONFIG)
	$(SIGNOFF) run $(CONFIG)

tone:
	$(SIGNOFF) sim $(CONFIG) tone --corner tt --out build/tone_tt

blocks:
	$(SIGNOFF) sim $(CONFIG) stage loop cell charge_pump --corner tt --samples 0 --out build/blocks_tt

# runs outside CI, recorded in doc/runs.md
clock-stop:
	$(SIGNOFF) sim benches/outside_ci.toml clock_stop --corner tt --out build/clock_stop_tt

# the tone rows judge a sine, so signoff sim reports the triangle's HD3 as missed;
# the figures it prints are what is recorded
triangle:
	-$(SIGNOFF) sim $(CONFIG) tone --corner tt --at tri_mode=1 --out build/triangle_tt

clean:
	rm -rf build
