# Logic bench: controller and model in Verilator, controller reset in Icarus
set -u

work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
root=$(pwd)
bench="$root/benches/logic"

fail() {
    echo "logic: $1" >&2
    exit 1
}

# controller driving the model
# Lint warnings don't stop the build, so that a model warning can't hide the figures; they stay in verilator.log.
verilator --binary --timing --timescale 1ps/1fs -Wno-fatal --build-jobs 2 \
    --Mdir "$work/logic_obj" --top-module logic_tb -o logic_tb \
    "$root/rtl/maksin_pkg.sv" "$root/rtl/maksin_ctrl.sv" "$root/model/maksin_model.sv" \
    "$bench/logic_tb.sv" > "$work/verilator.log" 2>&1 \
    || fail "Verilator build failed, see verilator.log"
"$work/logic_obj/logic_tb" > "$work/logic_tb.log" 2>&1 \
    || fail "testbench run failed, see logic_tb.log"
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/logic_tb.log")
[ -n "$failures" ] || fail "no failure count in logic_tb.log"
grep '^FAIL' "$work/logic_tb.log" | head -20 >&2

# reset test
iverilog -g2012 -o "$work/reset_tb.vvp" "$root/rtl/maksin_pkg.sv" "$bench/reset_tb.sv" \
    "$root/rtl/maksin_ctrl.sv" > "$work/iverilog.log" 2>&1 \
    || fail "Icarus build failed, see iverilog.log"
vvp -n "$work/reset_tb.vvp" > "$work/reset_tb.log" 2>&1 \
    || fail "reset test run failed, see reset_tb.log"
unknown=$(sed -n 's/^reset_unknown_bits = \([0-9][0-9]*\)$/\1/p' "$work/reset_tb.log")
[ -n "$unknown" ] || fail "no count of unknown bits in reset_tb.log"

echo "failures = $failures"
echo "reset_unknown_bits = $unknown"
