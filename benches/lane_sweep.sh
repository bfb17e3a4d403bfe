#!/usr/bin/env bash
# Typical-corner sweep of boost and PI code
set -euo pipefail
cd "$(dirname "$0")/.."
corner=tt_027C_1v80
out=build/sweep
record=doc/records/lane_sweep.md
mkdir -p "$out" doc/records

# boost settings tried in each mode, at a fixed code
declare -A boosts=([long]="20 24 28 31" [short]="0 4 8 12")
start_code=${START_CODE:-0}

# run one lane in its own folder
run_lane() {
  local mode=$1 boost=$2 code=$3 folder=$out/${1}_b${2}_c${3}
  echo "sweep: $mode boost $boost code $code" >&2
  if python3 benches/lane.py "$mode" --corner "$corner" --workdir "$folder" --boost "$boost" --code "$code" \
      > "$folder.txt" 2> "$folder.log"; then
    echo "sweep: $mode boost $boost code $code done" >&2
  else
    echo "sweep: $mode boost $boost code $code FAILED, see $folder.log" >&2
  fi
}

figure() { awk -v name="$2" '$1 == name { print $3 }' "$1" 2>/dev/null; }

# sweep boost in both modes side by side
for mode in long short; do
  for boost in ${boosts[$mode]}; do
    mkdir -p "$out/${mode}_b${boost}_c${start_code}"
    run_lane "$mode" "$boost" "$start_code" &
  done
done
wait

# pick the widest eye, then move the code onto its centre
declare -A best_boost best_code
for mode in long short; do
  best="" best_area=-1
  for boost in ${boosts[$mode]}; do
    file=$out/${mode}_b${boost}_c${start_code}.txt
    height=$(figure "$file" eye_height_mv); width=$(figure "$file" eye_width_ui)
    [ -n "$height" ] && [ -n "$width" ] || continue
    area=$(awk -v h="$height" -v w="$width" 'BEGIN { print (h > 0 && w > 0) ? h * w : 0 }')
    if awk -v a="$area" -v b="$best_area" 'BEGIN { exit !(a > b) }'; then best=$boost best_area=$area; fi
  done
  [ -n "$best" ] || { echo "sweep: no $mode run gave an eye" >&2; exit 1; }
  offset=$(figure "$out/${mode}_b${best}_c${start_code}.txt" sample_offset_ui_dck)
  best_boost[$mode]=$best
  best_code[$mode]=$(awk -v c="$start_code" -v o="$offset" 'BEGIN { n = c - int(o * 32 + (o < 0 ? -0.5 : 0.5)); print ((n % 64) + 64) % 64 }')
  mkdir -p "$out/${mode}_b${best}_c${best_code[$mode]}"
done

# confirm both choices
for mode in long short; do run_lane "$mode" "${best_boost[$mode]}" "${best_code[$mode]}" & done
wait

# write the record
{
  echo "# Lane sweep at the typical corner"
  echo
  echo "Written by \`make lane-sweep\` (benches/lane_sweep.sh) on the lane at $corner (drawn CTLE stage extracted, other blocks schematic). Each run is one"
  echo "transistor lane of 320 UI through the mode's channel. The boost with the largest height-width product is"
  echo "kept, and the PI code is then moved by the data clock's offset from the eye centre (32 codes a UI)."
  echo
  echo "| Mode | Boost | Code | Bit errors | Bits checked | Eye height (mV) | Eye width (UI) | dck offset (UI) | pJ/bit |"
  echo "|---|---|---|---|---|---|---|---|---|"
  for file in "$out"/*_b*_c*.txt; do
    name=$(basename "$file" .txt); mode=${name%%_*}; rest=${name#*_b}; boost=${rest%%_c*}; code=${rest#*_c}
    printf '| %s | %s | %s | %s | %s | %s | %s | %s | %s |\n' "$mode" "$boost" "$code" \
      "$(figure "$file" bit_errors)" "$(figure "$file" bits_checked)" "$(figure "$file" eye_height_mv)" \
      "$(figure "$file" eye_width_ui)" "$(figure "$file" sample_offset_ui_dck)" "$(figure "$file" energy_pj_per_bit)"
  done
  echo
  echo "Chosen: long mode boost ${best_boost[long]} code ${best_code[long]}, short mode boost ${best_boost[short]} code ${best_code[short]}."
  echo "A run whose figures are blank failed; its log is build/sweep/NAME.log."
} > "$record"
printf '# Boost setting and PI code of each mode for the transistor lane, until the link model trains them.\n# Chosen by the typical-corner sweep recorded in doc/records/lane_sweep.md (make lane-sweep).\nmode,boost,code\nlong,%s,%s\nshort,%s,%s\n' \
  "${best_boost[long]}" "${best_code[long]}" "${best_boost[short]}" "${best_code[short]}" > benches/lane_codes.csv
echo "sweep: wrote $record and benches/lane_codes.csv" >&2
