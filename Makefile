# Maksin: make tone runs the whole circuit at typical; make test is what CI runs
SIGNOFF ?= signoff
CONFIG := signoff/maksin.toml
PYTHON ?= python3

.PHONY: test unit signoff tone blocks clock-stop triangle clean

test: unit signoff

unit:
	$(PYTHON) -m pytest tests -q

signoff:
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
