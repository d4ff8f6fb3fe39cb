# Flow bench: maksin_ctrl through the stock OpenROAD flow on sky130hd
set -u

work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
root=$(pwd)

fail() {
    echo "flow: $1" >&2
    exit 1
}

cores=$(nproc)
[ "$cores" -gt 2 ] && cores=2

# The flow is started clean of a calling make's flags, which would reach its own make.
cd "$work" || fail "cannot enter $work"
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=/tmp MAKSIN_ROOT="$root" NUM_CORES="$cores" \
    WORK_HOME="$work" make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    > "$work/flow.log" 2>&1 \
    || fail "the flow stopped, see flow.log"

python3 "$root/flow/read_reports.py" "$work" || fail "reports missing or unreadable"
