# Real-number model: the Verilator runner of the benches, and the tests in Verilator and Icarus
MODEL_BUILD := build/model
MODEL_SOURCE := model/maksin_model.sv
MODEL_PARAMS := model/tests/ideal.params
MODEL_TESTS := $(sort $(basename $(notdir $(wildcard model/tests/test_*.sv))))

# Two build jobs keep a build to its share of the machine. The C++ is built at -O2 and for no
# particular CPU, so the binary runs on any machine of this kind.
MODEL_VERILATOR := verilator --binary --quiet -j 2
MODEL_ICARUS := iverilog -g2012

.PHONY: model-bin model-test

model-bin: $(MODEL_BUILD)/model_run

# runner
$(MODEL_BUILD)/model_run: $(MODEL_SOURCE) model/model_run.sv
	mkdir -p $(MODEL_BUILD)/verilator
	$(MODEL_VERILATOR) -O3 -CFLAGS -O2 --top-module model_run \
		-Mdir $(MODEL_BUILD)/verilator/model_run $^
	cp $(MODEL_BUILD)/verilator/model_run/Vmodel_run $@

$(MODEL_BUILD)/model_run.vvp: $(MODEL_SOURCE) model/model_run.sv
	mkdir -p $(dir $@)
	$(MODEL_ICARUS) -o $@ $^

# tests
$(MODEL_BUILD)/tests/%.verilator: $(MODEL_SOURCE) model/tests/%.sv model/tests/check.svh
	mkdir -p $(MODEL_BUILD)/verilator $(dir $@)
	$(MODEL_VERILATOR) -Imodel/tests --top-module $* -Mdir $(MODEL_BUILD)/verilator/$* \
		$(MODEL_SOURCE) model/tests/$*.sv
	cp $(MODEL_BUILD)/verilator/$*/V$* $@

$(MODEL_BUILD)/tests/%.vvp: $(MODEL_SOURCE) model/tests/%.sv model/tests/check.svh
	mkdir -p $(dir $@)
	$(MODEL_ICARUS) -Imodel/tests -o $@ $(MODEL_SOURCE) model/tests/$*.sv

model-test: $(MODEL_BUILD)/model_run $(MODEL_BUILD)/model_run.vvp \
		$(MODEL_TESTS:%=$(MODEL_BUILD)/tests/%.verilator) $(MODEL_TESTS:%=$(MODEL_BUILD)/tests/%.vvp)
	set -e; for test in $(MODEL_TESTS); do \
		echo "== $$test, Verilator"; \
		$(MODEL_BUILD)/tests/$$test.verilator +verilator+quiet +params=$(MODEL_PARAMS); \
		echo "== $$test, Icarus"; \
		vvp -n $(MODEL_BUILD)/tests/$$test.vvp +params=$(MODEL_PARAMS); \
	done
	model/tests/check_runner.sh $(MODEL_BUILD)/model_run
	model/tests/check_runner.sh vvp -n $(MODEL_BUILD)/model_run.vvp
