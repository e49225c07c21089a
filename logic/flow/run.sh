#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export LOGIC_ROOT=$root

rm -rf "$work"
mkdir -p "$work"

# stock flow, all of its output under build/flow
if ! make -C "$flow_home" DESIGN_CONFIG="$root/logic/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi

results=$work/results/sky130hd/adc_logic/base
logs=$work/logs/sky130hd/adc_logic/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# one corner a session
for corner in slow:ss_n40C_1v60 fast:ff_100C_1v95; do
  FLOW_RESULTS=$results FLOW_LIBERTY=$liberty/sky130_fd_sc_hd__${corner#*:}.lib \
    openroad -no_init -exit "$root/logic/flow/timing.tcl" > "$work/timing_${corner%%:*}.log" 2>&1 \
    || { cat "$work/timing_${corner%%:*}.log" >&2; exit 1; }
done

python3 "$root/meas/flow_report.py" "$logs/5_2_route.json" "$logs/6_report.json" \
  "$work/timing_slow.log" "$work/timing_fast.log"
