#!/usr/bin/env bash
# Model header for one corner, for decks run outside signoff
set -euo pipefail
corner=${1:?usage: corner_header.sh CORNER (tt_027C_1v80, ss_100C_1v71, ff_n40C_1v89)}
lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined

# split the corner name
case "$corner" in
  tt_027C_1v80) proc=tt; rescap=res_typical__cap_typical; res=nom; cap=nom; temp=27;  vdd=1.8 ;;
  ss_100C_1v71) proc=ss; rescap=res_high__cap_high;       res=high; cap=high; temp=100; vdd=1.71 ;;
  ff_n40C_1v89) proc=ff; rescap=res_low__cap_low;         res=low; cap=low; temp=-40; vdd=1.89 ;;
  *) echo "corner_header.sh: unknown corner $corner" >&2; exit 2 ;;
esac
[ -d "$lib/continuous" ] || { echo "corner_header.sh: no combined models under $lib" >&2; exit 2; }

cat <<HDR
* $corner
.param MC_MM_SWITCH=0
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
