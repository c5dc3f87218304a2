#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
cd "$root"
platform=ihp-sg13g2
design=couvra_correction

# only the flow's own folders are cleared, so that a mistyped work folder loses nothing else
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log" "$work/slack.log"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" COUVRA_ROOT="$root" WORK_HOME="$work" \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "the flow stopped, log in $work/flow.log"
  exit 1
fi

results=$work/results/$platform/$design/base

# slack from the final database and its extracted parasitics
platform_dir=$FLOW_HOME/platforms/$platform
FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc \
  SLOW_LIB_FILES=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  FAST_LIB_FILES=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
  openroad -exit -no_init -no_splash "$root/flow/slack.tcl" > "$work/slack.log" 2>&1 || {
  cat "$work/slack.log"
  exit 1
}
python3 -m meas.flow --slack "$work/slack.log" --route "$work/logs/$platform/$design/base/5_2_route.json"
