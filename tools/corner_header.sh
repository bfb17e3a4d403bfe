#!/usr/bin/env bash
# Model header for one corner, for decks run outside signoff
set -euo pipefail
usage="usage: corner_header.sh CORNER [SEED] (tt_027C_1v80, ss_100C_1v71, ff_n40C_1v89, or a crossed name such as ss_n40C_1v71_rlow; a SEED turns on mismatch)"
corner=${1:?$usage}
seed=${2:-}
lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined

# split the corner name into process, temperature, supply and passives
# The passives follow the process unless a _rlow or _rhigh suffix moves the
# resistors and capacitors together, as the kit's rescap corners do.
pattern='^(tt|ss|ff)_(n?)([0-9]+)C_([0-9])v([0-9]+)(_r(low|high))?$'
[[ "$corner" =~ $pattern ]] || { echo "corner_header.sh: unknown corner $corner" >&2; echo "$usage" >&2; exit 2; }
proc=${BASH_REMATCH[1]}
temp=$((10#${BASH_REMATCH[3]}))
[ -n "${BASH_REMATCH[2]}" ] && temp=$((-temp))
vdd=$(awk -v v="${BASH_REMATCH[4]}.${BASH_REMATCH[5]}" 'BEGIN { printf "%g", v }')
case "$proc" in
  tt) passives=typical ;;
  ss) passives=high ;;
  ff) passives=low ;;
esac
passives=${BASH_REMATCH[7]:-$passives}

# keep to the specification's supply and junction ranges
awk -v t="$temp" -v v="$vdd" 'BEGIN { exit !(t >= -40 && t <= 100 && v >= 1.71 && v <= 1.89) }' \
  || { echo "corner_header.sh: $corner lies outside -40 to 100 C or 1.71 to 1.89 V" >&2; exit 2; }

# turn on the kit's mismatch with a fixed seed, as signoff writes its samples
mismatch=0
if [ -n "$seed" ]; then
  [[ "$seed" =~ ^[1-9][0-9]*$ ]] || { echo "corner_header.sh: seed $seed is not a positive whole number" >&2; exit 2; }
  mismatch=1
fi

# name the kit's files of that passive corner
case "$passives" in
  typical) rescap=res_typical__cap_typical; res=nom; cap=nom ;;
  *) rescap=res_${passives}__cap_${passives}; res=$passives; cap=$passives ;;
esac
[ -d "$lib/continuous" ] || { echo "corner_header.sh: no combined models under $lib" >&2; exit 2; }

cat <<HDR
* $corner
.param MC_MM_SWITCH=$mismatch
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $lib/continuous/parameters_fet_$proc.spice
.include $lib/continuous/parameters_res_$res.spice
.include $lib/continuous/parameters_cap_$cap.spice
.include $lib/continuous/models_global.spice
.include $lib/continuous/models_fet.spice
.include $lib/continuous/models_bjt.spice
.include $lib/continuous/models_diodes.spice
.include $lib/continuous/models_resistors.spice
.include $lib/continuous/models_capacitors.spice
.include $lib/corners/$proc.spice
.include $lib/corners/$proc/specialized_cells.spice
.include $lib/rescap/$rescap.spice
.include $lib/rescap/${rescap}__lin.spice
.temp $temp
.param vdd=$vdd
HDR
[ -n "$seed" ] && echo ".option seed=$seed"
exit 0
