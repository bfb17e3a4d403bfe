#!/usr/bin/env bash
# Netlist rule cases and the logic
set -uo pipefail
cd "$(dirname "$0")/.."
source tests/lib.sh

cases=tests/cases/synth
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Check the tools
for tool in yosys python3; do
  command -v "$tool" > /dev/null || { fail "netlist_rules_tools" "$tool not found"; exit 1; }
done

# Map sources to generic cells as make synth does
generic() {
  local json=$1
  shift
  yosys -q -p "read_slang $* --top rx_logic; hierarchy -check -top rx_logic; synth -flatten -top rx_logic; \
    write_json -noscopeinfo $json" > "$json.log" 2>&1
}

# Run the check on one netlist and compare its verdict, its two counts and the named lines
expect() {
  local name=$1 json=$2 verdict=$3 outputs=$4 resets=$5 line problem=""
  shift 5
  python3 tools/netlist_rules.py "$json" > "$work/$name.log" 2>&1
  local code=$?
  case $verdict in
    hold) [ "$code" = 0 ] && grep -qx 'netlist_rules: rules hold' "$work/$name.log" || problem="exit $code, rules not held" ;;
    broken) [ "$code" = 1 ] && grep -qx 'netlist_rules: rules broken' "$work/$name.log" || problem="exit $code, rules not broken" ;;
    error) [ "$code" = 1 ] && grep -q '^netlist_rules: error: ' "$work/$name.log" || problem="exit $code, no error line" ;;
  esac
  if [ "$verdict" != error ]; then
    grep -qx "netlist_rules: analog outputs: $outputs offences" "$work/$name.log" \
      || problem="$problem; $(sed -n 's/^netlist_rules: \(analog outputs: .*\)/\1/p' "$work/$name.log"), $outputs expected"
    grep -qx "netlist_rules: asynchronous resets: $resets offences" "$work/$name.log" \
      || problem="$problem; $(sed -n 's/^netlist_rules: \(asynchronous resets: .*\)/\1/p' "$work/$name.log"), $resets expected"
  fi
  for line in "$@"; do
    grep -qF -- "$line" "$work/$name.log" || problem="$problem; no line '$line'"
  done
  if [ -z "$problem" ]; then pass "netlist_rules_$name"; else fail "netlist_rules_$name" "${problem#; }"; fi
}

# Small designs, one per way to break the rules. Most are good.sv with one change, kept as a
# patch against it.
echo "test_netlist_rules: making and mapping the cases"
for change in "$cases"/*.patch; do
  name=$(basename "$change" .patch)
  mkdir -p "$work/$name" && cp "$cases/good.sv" "$work/$name/good.sv"
  if (cd "$work/$name" && git apply "$OLDPWD/$change") 2> "$work/$name.apply"; then
    mv "$work/$name/good.sv" "$work/$name.sv"
  else
    fail "netlist_rules_${name}_applies" "$(head -1 "$work/$name.apply")"
  fi
done
for source in "$cases"/*.sv "$work"/*.sv; do
  [ -e "$source" ] || continue
  name=$(basename "$source" .sv)
  generic "$work/$name.json" "$source" || fail "netlist_rules_${name}_maps" "$(grep -m1 -i error "$work/$name.json.log")"
done

echo "test_netlist_rules: cases that hold"
expect good "$work/good.json" hold 0 0 \
  "synchroniser ck4_first -> ck4_reset_n serves ck4 on the falling edge" \
  "synchroniser ck8_first -> ck8_reset_n serves ck8 on the rising edge" \
  "clock ck4: falling and rising edges" "output rs1[0] is tied to 0"
expect inverted_clock "$cases/inverted_clock.json" hold 0 0 \
  "synchroniser first -> reset_n serves ck4 on the rising edge" "clock ck4: rising edge"

echo "test_netlist_rules: cases that break a rule"
expect decoder_after_flop "$work/decoder_after_flop.json" broken 2 0 \
  "output pi_therm[1] offends: driven by gate" "output pi_therm[3] offends: driven by gate"
expect missing_output "$work/missing_output.json" broken 1 0 "output cs2 not found"
expect trim_select_after_flop "$work/trim_select_after_flop.json" broken 2 0 \
  "output trim_d0[0] offends: driven by gate" "output trim_d0[1] offends: driven by gate"
expect reset_from_rst_n "$work/reset_from_rst_n.json" broken 0 1 \
  "flop ck8_high (ck4 rising) offends: pin R driven by rst_n directly"
expect reset_from_other_domain "$work/reset_from_other_domain.json" broken 0 1 \
  "flop ck8_high (ck4 rising) offends: pin R driven by the ck8 synchroniser"
expect one_flop_synchroniser "$work/one_flop_synchroniser.json" broken 0 24 \
  "flop ck8_reset_n (ck8 rising) offends: pin R driven by rst_n directly" \
  "flop pi_si (ck8 rising) offends: pin R driven by flop ck8_reset_n"
expect synchroniser_rising_ck4 "$work/synchroniser_rising_ck4.json" broken 0 11 \
  "refused: on the rising edge of ck4, which is served on the falling edge" \
  "flop held[0] (ck4 falling) offends: pin R driven by flop ck4_reset_n"
expect synchroniser_falling_ck8 "$work/synchroniser_falling_ck8.json" broken 0 25 \
  "refused: on the falling edge of ck8, which is served on the rising edge" \
  "flop word[0] (ck8 rising) offends: pin R driven by flop ck8_reset_n"
expect synchroniser_split_edges "$work/synchroniser_split_edges.json" broken 0 25 \
  "ck8_first -> ck8_reset_n refused: its stages are on different clocks or edges"
expect synchroniser_first_stage_untied "$work/synchroniser_first_stage_untied.json" broken 0 25 \
  "flop ck8_first (ck8 rising) offends: pin R driven by rst_n directly"
expect synchroniser_reset_by_ck4 "$work/synchroniser_reset_by_ck4.json" broken 0 25 \
  "flop ck8_first (ck8 rising) offends: pin R driven by the ck4 synchroniser"
expect no_synchroniser "$work/no_synchroniser.json" broken 0 1 "no synchroniser found"

# Inputs that the check cannot judge
echo "test_netlist_rules: inputs that must fail"
head -c 2000 "$work/good.json" > "$work/truncated.json"
sed 's/"\$_DFF_NN0_"/"reset_cell"/' "$cases/inverted_clock.json" > "$work/unmapped.json"
sed 's/"rst_n"/"reset"/' "$cases/inverted_clock.json" > "$work/no_reset.json"
expect no_flop "$work/no_flop.json" error - - "rx_logic has no flop"
expect missing_file "$work/none.json" error - - "cannot read"
expect truncated_file "$work/truncated.json" error - - "cannot read"
expect unmapped_cell "$work/unmapped.json" error - - "of type reset_cell is neither a generic gate nor a flop"
expect no_reset_input "$work/no_reset.json" error - - "no one-bit input rst_n"

# The logic itself
echo "test_netlist_rules: the logic"
if ! python3 tools/gen_tables.py --out "$work/gen" > "$work/gen.log" 2>&1; then
  fail "netlist_rules_product_logic" "gen_tables.py: $(tail -1 "$work/gen.log")"
elif ! generic "$work/rx_logic.json" -f "$work/gen/rx_logic.f"; then
  fail "netlist_rules_product_logic" "$(grep -m1 -i error "$work/rx_logic.json.log")"
else
  expect product_logic "$work/rx_logic.json" hold 0 0
  grep -v ' offends: ' "$work/product_logic.log" | sed 's/^/  /'
fi

[ "$failures" -eq 0 ]
