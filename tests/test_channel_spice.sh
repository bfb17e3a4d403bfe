#!/usr/bin/env bash
# Channel subcircuits in ngspice
set -uo pipefail
cd "$(dirname "$0")/.."

channels=build/channel
tool=build/bin/channel
loss_tolerance_db=0.3
peak_tolerance_pct=3
shift_tolerance_ps=5
source tests/lib.sh

# check the inputs
require_inputs spice_inputs "$tool" "$channels/channels.txt" \
  "$channels/chan_short.sp" "$channels/pulse_short.txt" "$channels/chan_long.sp" "$channels/pulse_long.txt"

spice_workdir spice_inputs

for name in short long; do
  case $name in short) target=4 ;; long) target=14 ;; esac
  deck=$(realpath "$channels/chan_$name.sp")
  delay_ns=$(awk -v n="$name" '$1 == n { print $3 }' "$channels/channels.txt")
  if [ -z "$delay_ns" ]; then
    fail "spice_delay_$name" "no row for $name in channels.txt"
    continue
  fi

  # run the differential loss at 1 GHz
  echo "running AC on chan_$name"
  cat > "$work/ac_$name.sp" <<EOF
Differential loss of chan_$name
.include $deck
Vp sp 0 dc 0 ac 0.5
Vn sn 0 dc 0 ac -0.5
Rsp sp inp 50
Rsn sn inn 50
X1 inp inn outp outn 0 chan_$name
Rlp outp 0 50
Rln outn 0 50
.control
set num_threads=1
ac lin 201 1e6 2e9
let sdd21 = 2*(v(outp)-v(outn))
meas ac sdd21_db find vdb(sdd21) at=1e9
print sdd21_db
.endc
.end
EOF
  ngspice -b "$work/ac_$name.sp" > "$work/ac_$name.log" 2>&1
  loss=$(awk '$1 == "sdd21_db" && $2 == "=" { printf "%.4f\n", -$3 }' "$work/ac_$name.log" | tail -1)
  if [ -z "$loss" ]; then
    fail "spice_loss_$name" "no sdd21_db from ngspice, see its log"
    tail -5 "$work/ac_$name.log"
  elif awk -v l="$loss" -v t="$target" -v e="$loss_tolerance_db" 'BEGIN { d = l - t; exit !(d <= e && -d <= e) }'; then
    pass "spice_loss_$name: $loss dB at 1 GHz"
  else
    fail "spice_loss_$name" "$loss dB at 1 GHz, want $target +- $loss_tolerance_db"
  fi

  # run the bit through the channel, with the same edges as pulse_$name.txt
  echo "running the pulse on chan_$name"
  stop_ns=$(awk -v d="$delay_ns" 'BEGIN { printf "%.1f", d + 6 }')
  cat > "$work/tran_$name.sp" <<EOF
Pulse response of chan_$name
.include $deck
Vp sp 0 pulse(0 0.5 100p 20p 20p 480p 1)
Vn sn 0 pulse(0 -0.5 100p 20p 20p 480p 1)
Rsp sp inp 50
Rsn sn inn 50
X1 inp inn outp outn 0 chan_$name
Rlp outp 0 50
Rln outn 0 50
.control
set num_threads=1
set wr_singlescale
tran 1p ${stop_ns}n 0 1p
linearize v(outp) v(outn)
let vd = v(outp)-v(outn)
wrdata $work/pulse_$name.txt vd
.endc
.end
EOF
  ngspice -b "$work/tran_$name.sp" > "$work/tran_$name.log" 2>&1
  if [ ! -s "$work/pulse_$name.txt" ]; then
    fail "spice_pulse_$name" "ngspice wrote no waveform"
    tail -5 "$work/tran_$name.log"
    continue
  fi

  # compare without moving either record in time
  "$tool" compare "$channels/pulse_$name.txt" "$work/pulse_$name.txt" \
    "$peak_tolerance_pct" "$shift_tolerance_ps" > "$work/compare_$name.txt" 2>&1
  code=$?
  figures=$(tr '\n' ' ' < "$work/compare_$name.txt")
  if [ "$code" -eq 0 ]; then
    pass "spice_pulse_$name: $figures"
  else
    fail "spice_pulse_$name" "$figures(limits $peak_tolerance_pct % and $shift_tolerance_ps ps)"
  fi
done

[ "$failures" -eq 0 ]
