#!/usr/bin/env bash
# Known answers for the slicer trim sweep
set -uo pipefail
cd "$(dirname "$0")/.."

corner=tt_027C_1v80
deck=benches/slicer_trim.sp
standin=tests/cases/trim/slicer_standin.sp
source tests/lib.sh

# check the inputs
require_inputs trim_inputs tools/corner_header.sh "$deck" "$standin" spice/bias.sp spice/ctle_stage.sp
spice_workdir trim_inputs "$corner"
cp spice/bias.sp spice/ctle_stage.sp "$standin" "$work/"

# run the sweep on a copy of the bench with the stand-in's parameters
run_sweep() {
  local name=$1 parameters=$2 include_slicer=$3
  {
    head -1 "$deck"
    cat "$work/header.sp"
    echo ".param $parameters"
    echo ".include bias.sp"
    echo ".include ctle_stage.sp"
    [ "$include_slicer" = yes ] && echo ".include slicer_standin.sp"
    tail -n +2 "$deck"
  } > "$work/$name.sp"
  (cd "$work" && timeout 600 ngspice -b "$name.sp" > "$name.log" 2>&1)
}

# read one figure, or nothing
figure() {
  awk -v name="$2" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$work/$1.log"
}

# compare a figure with its known answer
expect() {
  local name=$1 key=$2 want=$3 tolerance=$4 got
  got=$(figure "$name" "$key")
  if ! [[ "$got" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; then
    fail "${name}_$key" "no $key printed"
  elif awk -v got="$got" -v want="$want" -v tolerance="$tolerance" \
         'BEGIN { exit !((got - want) <= tolerance && (want - got) <= tolerance) }'; then
    pass "${name}_$key: $got, expected $want"
  else
    fail "${name}_$key" "$got, expected $want +- $tolerance"
  fi
}

# A steeper positive side with a 1 mV jump at code 16 and slower negative decisions, then the
# mirror image. The range is the shallower side's 31 codes, the largest step the jump plus one
# code, and the resolve time 0.693 tau of the slower side plus the clock's crossing.
echo "running the sweep on a stand-in with 1.6 and 1.4 mV steps"
run_sweep trim_steep_positive "gain_positive=1.6 gain_negative=1.4 jump_mv=1 tau_positive=100p tau_negative=150p" yes
expect trim_steep_positive trim_range_mv 43.4 0.4
expect trim_steep_positive trim_step_mv 2.6 0.3
expect trim_steep_positive trim_rising_steps 62 0
expect trim_steep_positive trim_resolve_ps 104 8

echo "running the sweep on its mirror image"
run_sweep trim_steep_negative "gain_positive=1.4 gain_negative=1.6 jump_mv=0 tau_positive=150p tau_negative=100p" yes
expect trim_steep_negative trim_range_mv 43.4 0.4
expect trim_steep_negative trim_step_mv 1.6 0.3
expect trim_steep_negative trim_resolve_ps 104 8

# A 3 mV jump at code 16 puts that code's threshold past the first bracket of its search,
# which must move on and still find the step.
echo "running the sweep on a stand-in with a 3 mV jump"
run_sweep trim_wide_jump "gain_positive=1.6 gain_negative=1.4 jump_mv=3 tau_positive=100p tau_negative=150p" yes
expect trim_wide_jump trim_step_mv 4.6 0.3
expect trim_wide_jump trim_rising_steps 62 0

# A DAC whose positive codes move the threshold down leaves only the negative side rising.
echo "running the sweep on a stand-in whose positive half has the wrong sign"
run_sweep trim_wrong_half "gain_positive=-1.5 gain_negative=1.5 jump_mv=0 tau_positive=100p tau_negative=100p" yes
expect trim_wrong_half trim_rising_steps 31 0

# leave out the slicer, which must print no figure
name=trim_missing_slicer
echo "running the sweep without the slicer cell"
run_sweep "$name" "gain_positive=1.5 gain_negative=1.5 jump_mv=0 tau_positive=100p tau_negative=100p" no
if grep -qE '^trim_(range_mv|step_mv|rising_steps|resolve_ps) = ' "$work/$name.log"; then
  fail "$name" "printed a figure without a slicer"
else
  pass "$name: no figure"
fi

echo "test_slicer_trim.sh: $failures failures"
[ "$failures" -eq 0 ]
