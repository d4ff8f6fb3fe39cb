#!/bin/bash
# The model runner prints its figures on good input and fails without a figure on bad input
set -u

runner=("$@")
here=$(dirname "$0")
ideal="$here/ideal.params"
mkdir -p build/model
scratch=$(mktemp -d build/model/check_runner.XXXXXX)
trap 'rm -rf "$scratch"' EXIT
failures=0

figure_lines() {
  grep -cE '^[a-z0-9_]+ = -?[0-9.]+$' "$1"
}

expect_figures() {
  local name=$1 count=$2
  shift 2
  if ! "${runner[@]}" "$@" > "$scratch/out" 2>&1; then
    echo "FAIL  $name: exit status $?"
    failures=$((failures + 1))
  elif [ "$(figure_lines "$scratch/out")" -ne "$count" ]; then
    echo "FAIL  $name: expected $count figures"
    cat "$scratch/out"
    failures=$((failures + 1))
  else
    echo "ok    $name"
  fi
}

expect_failure() {
  local name=$1
  shift
  if "${runner[@]}" "$@" > "$scratch/out" 2>&1; then
    echo "FAIL  $name: exit status 0"
    failures=$((failures + 1))
  elif grep -q ' = ' "$scratch/out"; then
    echo "FAIL  $name: printed a figure"
    failures=$((failures + 1))
  else
    echo "ok    $name fails: $(grep -m1 -i 'fatal' "$scratch/out" | sed 's/.*: //')"
  fi
}

# one changed line a file
broken() {
  sed "$2" "$ideal" > "$scratch/$1.params"
  echo "$scratch/$1.params"
}

tone=(+mask=0B77DDA0)
draws=(+yield +draws=20 +seed=3 +sigma_rise=0.03 +sigma_fall=0.03 +sigma_cell=0.01)

# good input
expect_figures "tone" 4 +params="$ideal" "${tone[@]}"
expect_figures "triangle" 4 +params="$ideal" +mask=0 +triangle=1 +cycles=30
expect_figures "yield" 4 +params="$ideal" "${tone[@]}" "${draws[@]}" +limit_dbc=-40

# bad parameter files
expect_failure "missing file" +params="$scratch/none.params" "${tone[@]}"
expect_failure "garbled number" +params="$(broken number 's/^weight_ua 7 40$/weight_ua 7 4O/')" "${tone[@]}"
expect_failure "garbled line" +params="$(broken line 's/^duty 0.5$/duty = 0.5/')" "${tone[@]}"
expect_failure "unknown key" +params="$(broken key 's/^vdd 1.8$/vddd 1.8/')" "${tone[@]}"
expect_failure "index out of range" +params="$(broken index 's/^gout_us 31 0$/gout_us 32 0/')" "${tone[@]}"
expect_failure "missing line" +params="$(broken missing '/^tap_fall_ps 9 /d')" "${tone[@]}"
expect_failure "line given twice" +params="$(broken twice 's/^gate_on_ps 3 0$/gate_on_ps 3 0\ngate_on_ps 3 0/')" "${tone[@]}"
expect_failure "tap 32 off half the period" +params="$(broken span 's/^tap_rise_ps 32 5000$/tap_rise_ps 32 4900/')" "${tone[@]}"
expect_failure "taps out of order" +params="$(broken order 's/^tap_fall_ps 4 625$/tap_fall_ps 4 300/')" "${tone[@]}"
expect_failure "empty file" +params=/dev/null "${tone[@]}"

# bad arguments
expect_failure "no params" "${tone[@]}"
expect_failure "no mask" +params="$ideal"
expect_failure "garbled mask" +params="$ideal" +mask=0B77DDAG
expect_failure "empty mask" +params="$ideal" +mask=0
expect_failure "garbled cycles" +params="$ideal" "${tone[@]}" +cycles=2x
expect_failure "too few cycles" +params="$ideal" "${tone[@]}" +cycles=16
expect_failure "garbled triangle" +params="$ideal" "${tone[@]}" +triangle=yes
expect_failure "yield without sigma_cell" +params="$ideal" "${tone[@]}" +yield +draws=20 +seed=3 +sigma_rise=0.03 +sigma_fall=0.03
expect_failure "garbled sigma" +params="$ideal" "${tone[@]}" "${draws[@]/+sigma_fall=0.03/+sigma_fall=3%}"
expect_failure "garbled limit" +params="$ideal" "${tone[@]}" "${draws[@]}" +limit_dbc=-30dB
expect_failure "no draws" +params="$ideal" "${tone[@]}" "${draws[@]/+draws=20/+draws=0}"

if [ "$failures" -gt 0 ]; then
  echo "check_runner ${runner[*]}: $failures checks failed"
  exit 1
fi
echo "check_runner ${runner[*]} passed"
