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

python3 - "$logs/5_2_route.json" "$logs/6_report.json" "$work/timing_slow.log" "$work/timing_fast.log" <<'PARSE'
import json
import math
import re
import sys

route = json.load(open(sys.argv[1]))
final = json.load(open(sys.argv[2]))

violations = (route["detailedroute__route__drc_errors"]
              + route["detailedroute__antenna__violating__nets"]
              + final["finish__timing__drv__max_slew"]
              + final["finish__timing__drv__max_cap"])

setup = {}
hold = {}
power = {}
for corner, path in (("slow", sys.argv[3]), ("fast", sys.argv[4])):
    block = open(path).read()
    setup[corner] = float(re.search(r"^worst slack max (\S+)", block, re.M).group(1))
    hold[corner] = float(re.search(r"^worst slack min (\S+)", block, re.M).group(1))
    power[corner] = float(re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", block, re.M).group(1))
for corner in ("slow", "fast"):
    if not all(math.isfinite(value) for value in (setup[corner], hold[corner], power[corner])):
        sys.exit(f"no timed path at the {corner} corner")
    print(f"{corner}: setup {setup[corner]:.3f} ns, hold {hold[corner]:.3f} ns, "
          f"power {power[corner] * 1e3:.3f} mW at the default activity")
    print(f"logic_power_{corner}_mw = {power[corner] * 1e3:.3f}")
print(f"route_violations = {violations}")
print(f"setup_slack_ns = {min(setup.values()):.3f}")
print(f"hold_slack_ns = {min(hold.values()):.3f}")
PARSE
