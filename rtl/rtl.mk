# Controller tests, the logic bench and the controller's flow, included from the top Makefile
RTL_TEST_DIR := build/rtl_test
RTL_TESTS := maksin_pkg_test maksin_ctrl_test
VERILATOR_TEST_FLAGS := --binary --timing --timescale 1ps/1fs -Wall -Wno-DECLFILENAME \
	-Wno-UNUSEDPARAM --build-jobs 2

.PHONY: rtl-test logic-bench flow controller-tone

rtl-test:
	rm -rf $(RTL_TEST_DIR)
	mkdir -p $(RTL_TEST_DIR)
	for test in $(RTL_TESTS); do \
	  iverilog -g2012 -s $$test -o $(RTL_TEST_DIR)/$$test.vvp rtl/maksin_pkg.sv \
	    rtl/tests/$$test.sv rtl/maksin_ctrl.sv && \
	  vvp -n $(RTL_TEST_DIR)/$$test.vvp && \
	  verilator $(VERILATOR_TEST_FLAGS) --Mdir $(RTL_TEST_DIR)/$$test --top-module $$test \
	    -o $$test rtl/maksin_pkg.sv rtl/maksin_ctrl.sv rtl/tests/$$test.sv \
	    > $(RTL_TEST_DIR)/$$test.verilator.log && \
	  $(RTL_TEST_DIR)/$$test/$$test || exit 1; \
	done

logic-bench:
	rm -rf build/logic
	mkdir -p build/logic
	SIGNOFF_DIR=$(CURDIR)/build/logic sh benches/logic/run.sh

flow:
	rm -rf build/flow
	mkdir -p build/flow
	SIGNOFF_DIR=$(CURDIR)/build/flow sh flow/run.sh

# outside CI: the controller through d_cosim in the whole circuit at typical, recorded in doc/runs.md
controller-tone: venv gds
	$(SIGNOFF) sim benches/outside_ci.toml controller_tone --corner tt --out build/controller_tone
