#!/usr/bin/env bash
# Known answers for the slicer offset search
set -uo pipefail
cd "$(dirname "$0")/.."

corner=tt_027C_1v80
deck=benches/slicer_offset.sp
cells="bias ctle_stage slicer"
shift_inn_mv=10
shift_inp_mv=30
out_of_range_mv=150
tolerance_mv=1.5
source tests/lib.sh

# check the inputs
require_inputs offset_inputs tools/corner_header.sh "$deck" $(printf 'spice/%s.sp ' $cells)
spice_workdir offset_inputs "$corner"
for cell in $cells; do
  cp "spice/$cell.sp" "$work/$cell.sp"
done

# copy the slicer with a series source on one input gate
# A positive source raises that gate above its pin, so a shift on inn reads as
# a positive offset and a shift on inp as a negative one.
shifted_slicer() {
  local net=$1 volts=$2
  awk -v net="$net" -v volts="$volts" '
    /^\.subckt slicer / { inside = 1 }
    inside && /^[Xx]/ && $3 == net { $3 = net "_shifted"; found++; print
                                     print "Vshift " net "_shifted " net " dc " volts; next }
    /^\.ends/ { inside = 0 }
    { print }
    END { if (found != 1) exit 1 }' spice/slicer.sp
}

# run the search on a copy of the bench
run_search() {
  local name=$1 slicer_file=$2 include_slicer=$3
  {
    head -1 "$deck"
    cat "$work/header.sp"
    echo ".include bias.sp"
    echo ".include ctle_stage.sp"
    [ "$include_slicer" = yes ] && echo ".include $slicer_file"
    tail -n +2 "$deck"
  } > "$work/$name.sp"
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1)
}

# read the offset into $offset, or fail the case
offset_of() {
  local name=$1 code=$2 value
  offset=""
  if [ "$code" -ne 0 ]; then
    fail "$name" "ngspice exited with $code ($(grep -i -m 1 'error' "$work/$name.log"))"
    return 1
  fi
  if grep -qi 'error' "$work/$name.log"; then
    fail "$name" "ngspice reported $(grep -i -m 1 'error' "$work/$name.log")"
    return 1
  fi
  value=$(awk '$1 == "offset_mv" && $2 == "=" { value = $3 } END { print value }' "$work/$name.log")
  if ! [[ "$value" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; then
    fail "$name" "no offset_mv printed ($(grep -m 1 'search failed' "$work/$name.log"))"
    return 1
  fi
  offset=$value
}

# find the slicer's own offset
echo "running the search on the unshifted slicer at $corner"
run_search offset_base slicer.sp yes
if ! offset_of offset_base $?; then
  echo "test_slicer_offset.sh: $failures failures"
  exit 1
fi
base=$offset
pass "offset_base: $base mV"

# shift each gate in turn, by unequal amounts
# At tt the search lands about 3% beyond the shift (30.9 mV for 30 mV), which
# the tolerance covers. The 30 mV case still tells the pins from the CTLE stage
# input, whose gain is about 1.1.
for net in inn inp; do
  name=offset_shift_$net
  if [ "$net" = inn ]; then shift=$shift_inn_mv; want=$shift_inn_mv; else shift=$shift_inp_mv; want=-$shift_inp_mv; fi
  volts=$(awk -v mv="$shift" 'BEGIN { print mv / 1000 }')
  if ! shifted_slicer "$net" "$volts" > "$work/slicer_$net.sp"; then
    fail "$name" "no single device with its gate on $net in spice/slicer.sp"
    continue
  fi
  echo "running the search with $shift mV added to the $net gate"
  run_search "$name" "slicer_$net.sp" yes
  offset_of "$name" $? || continue
  got=$offset
  change=$(awk -v got="$got" -v base="$base" 'BEGIN { printf "%.3f", got - base }')
  if awk -v change="$change" -v want="$want" -v tolerance="$tolerance_mv" \
       'BEGIN { exit !((change - want) <= tolerance && (want - change) <= tolerance) }'; then
    pass "$name: $got mV, $change mV from the base, expected $want"
  else
    fail "$name" "$got mV, $change mV from the base, expected $want +- $tolerance_mv"
  fi
done

# trim each shifted slicer as the calibration does
# A threshold above zero needs a negative code, and the residual must lie within one 2.5 mV step.
for net in inn inp; do
  name=trimmed_shift_$net
  log="$work/offset_shift_$net.log"
  code=$(awk '$1 == "trim_code" && $2 == "=" { value = $3 } END { print value }' "$log")
  residual=$(awk '$1 == "trimmed_offset_mv" && $2 == "=" { value = $3 } END { print value }' "$log")
  if ! [[ "$code" =~ ^-?[0-9]+$ && "$residual" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; then
    fail "$name" "no trim_code or trimmed_offset_mv printed"
    continue
  fi
  if [ "$net" = inn ]; then want_sign=-1; else want_sign=1; fi
  if awk -v code="$code" -v sign="$want_sign" -v residual="$residual" \
       'BEGIN { exit !(code * sign > 0 && residual <= 2.5 && residual >= -2.5) }'; then
    pass "$name: code $code, $residual mV left"
  else
    fail "$name" "code $code and $residual mV left, expected a code of sign $want_sign and at most 2.5 mV"
  fi
done

# cut the DAC's reference on the shifted inn slicer
# Every code then leaves the threshold where it was, so the residual lies outside the first
# bracket of the trimmed search, which must widen and read the untrimmed offset again.
name=trimmed_without_dac
if ! sed 's/^XRREF vdd vref /XRREF vss vref /' "$work/slicer_inn.sp" > "$work/slicer_nodac.sp" \
     || ! grep -q '^XRREF vss vref ' "$work/slicer_nodac.sp"; then
  fail "$name" "no XRREF from vdd to vref in spice/slicer.sp"
else
  echo "running the search with $shift_inn_mv mV on the inn gate and the DAC's reference cut"
  run_search "$name" slicer_nodac.sp yes
  if offset_of "$name" $?; then
    residual=$(awk '$1 == "trimmed_offset_mv" && $2 == "=" { value = $3 } END { print value }' "$work/$name.log")
    if ! [[ "$residual" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; then
      fail "$name" "no trimmed_offset_mv printed ($(grep -m 1 'trimmed search failed' "$work/$name.log"))"
    elif awk -v residual="$residual" -v offset="$offset" \
           'BEGIN { exit !(residual - offset <= 0.5 && offset - residual <= 0.5 && (offset > 3 || offset < -3)) }'; then
      pass "$name: $residual mV left of $offset mV"
    else
      fail "$name" "$residual mV left of $offset mV, expected the same to 0.5 mV and beyond 3 mV"
    fi
  fi
fi

# push the offset past each search limit, which must print no figure
for net in inn inp; do
  name=offset_out_of_range_$net
  echo "running the search with $out_of_range_mv mV added to the $net gate"
  volts=$(awk -v mv="$out_of_range_mv" 'BEGIN { print mv / 1000 }')
  if ! shifted_slicer "$net" "$volts" > "$work/slicer_far_$net.sp"; then
    fail "$name" "no single device with its gate on $net in spice/slicer.sp"
    continue
  fi
  run_search "$name" "slicer_far_$net.sp" yes
  if grep -q '^offset_mv = ' "$work/$name.log"; then
    fail "$name" "printed $(grep '^offset_mv = ' "$work/$name.log") for an offset outside the search"
  elif grep -q 'search failed' "$work/$name.log"; then
    pass "$name: no figure, search reported unbracketed"
  else
    fail "$name" "neither a figure nor a search failure in the log"
  fi
done

# leave out the slicer, which must fail
name=offset_missing_slicer
echo "running the search without the slicer cell"
run_search "$name" none no
code=$?
if grep -q '^offset_mv = ' "$work/$name.log"; then
  fail "$name" "printed $(grep '^offset_mv = ' "$work/$name.log") without a slicer"
elif [ "$code" -ne 0 ] || grep -qi 'error' "$work/$name.log"; then
  pass "$name: ngspice reported an error and no figure"
else
  fail "$name" "no figure, but no error either"
fi

echo "test_slicer_offset.sh: $failures failures"
[ "$failures" -eq 0 ]
