#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
results=$root/build/flow/results/sky130hd/adc_logic/base
work=$root/build/power
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

for file in 6_final.odb 6_final.spef 6_final.sdc; do
  if [ ! -f "$results/$file" ]; then
    echo "no routed design: $results/$file is missing, run make flow first" >&2
    exit 1
  fi
done

rm -rf "$work"
mkdir -p "$work"

# routed netlist with its antenna diodes
FLOW_RESULTS=$results POWER_NETLIST=$work/adc_logic_routed.v \
  openroad -no_init -exit "$root/logic/flow/netlist.tcl" > "$work/netlist.log" 2>&1 \
  || { cat "$work/netlist.log" >&2; exit 1; }
if [ ! -s "$work/adc_logic_routed.v" ] || grep -q '\[\(WARNING\|ERROR\)' "$work/netlist.log"; then
  cat "$work/netlist.log" >&2
  echo "no routed netlist written to $work/adc_logic_routed.v" >&2
  exit 1
fi

# flops switch 1 ns after their clock edge so that the zero-delay clock tree cannot race the data
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s adc_logic_power_tb -o "$work/adc_logic_power_tb.vvp" \
  "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$work/adc_logic_routed.v" \
  "$root/logic/tb/adc_logic_power_tb.sv" > "$work/build.log" 2>&1 \
  || { cat "$work/build.log" >&2; exit 1; }

for window in cal convert whole; do
  (cd "$work" && vvp -n adc_logic_power_tb.vvp +window=$window > "sim_$window.log" 2>&1) \
    || { cat "$work/sim_$window.log" >&2; exit 1; }
  # read_vcd takes a vector value of one character for every bit, which is right for x and z
  # but not for 1, so b1 is written as the equal b01
  sed -i 's/^b1 /b01 /' "$work/adc_logic_$window.vcd"
done

# one corner and one window a session
for corner in tt:tt_025C_1v80 slow:ss_n40C_1v60 fast:ff_100C_1v95; do
  for window in cal convert whole; do
    log=$work/power_${corner%%:*}_$window.log
    FLOW_RESULTS=$results FLOW_LIBERTY=$liberty/sky130_fd_sc_hd__${corner#*:}.lib \
      POWER_CORNER=${corner%%:*} POWER_WINDOW=$window POWER_VCD=$work/adc_logic_$window.vcd \
      openroad -no_init -exit "$root/logic/flow/power.tcl" > "$log" 2>&1 \
      || { cat "$log" >&2; exit 1; }
  done
done

python3 "$root/meas/power_report.py" "$work"
