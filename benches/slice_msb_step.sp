slice trim steps across the first three decisions of the search on the lowest tap, under mismatch

* patterns, bit 6 first: 0101110 (30) 0101111 (31) 1000000 (32), 0001111 (15) 0100000 (16),
* 0000111 (7) 0010000 (8); each decision's step exchanges every unit below it for its own

.param stair_start=0.8125 stair_step=0.5m lead_offset=0
.param pattern=64

.include $ROOT/benches/slice_fixture.inc
.include $ROOT/benches/trim_pattern.inc

* lowest tap behind its Thevenin resistance
vtap tapsrc 0 0.8125
rtap tapsrc tap 60

* vin staircase, one value a cycle stepping at the falling clock edges with 100 ps ramps
* lead_offset is added during the first two cycles only, to set q to the opposite state
bstair stair 0 v={stair_start} + {stair_step}*(floor(time/10n) + min(1, (time - 10n*floor(time/10n))/100p) - 1) + {lead_offset}*(time < 20n ? 1 : 0)
rin stair vin 50

* clock and controls
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clksrc clk 50
vcal calsrc 0 0
rcal calsrc cal 50

xdut vin tap tap cal t0 t1 t2 t3 t4 t5 t6 clk_int nbias q vdd 0 slice

* logic bridge input
cq q 0 5f

.control
set thr_tmax = 50p
set thr_center = 0.8125
setplot const
compose step_thresholds start=0 stop=6 step=1
set thr_fine_first = 0
set slot = 0
foreach pattern 46 47 64 15 32 7 16
  alterparam pattern = $pattern
  .include $ROOT/benches/threshold.inc
  if $thr_found eq 0
    echo "slice_msb_step: no threshold at pattern $pattern"
    quit 1
  end
  let const.step_thresholds[$slot] = $thr_value
  echo "threshold at pattern $pattern: $thr_value"
  set thr_center = $thr_value
  set thr_fine_first = 1
  let slot_next = $slot + 1
  set slot = "$&slot_next"
  if $slot eq 3
    set thr_center = 0.8125
    set thr_fine_first = 0
  end
end

* steps as the threshold falls with a rising code, in mV
let thresholds = const.step_thresholds
let lsb_step_mv = (thresholds[0] - thresholds[1]) * 1000
let msb_step_mv = (thresholds[1] - thresholds[2]) * 1000
let b5_step_mv = (thresholds[3] - thresholds[4]) * 1000
let b4_step_mv = (thresholds[5] - thresholds[6]) * 1000
let msb_step_error_mv = msb_step_mv - lsb_step_mv
let b5_step_error_mv = b5_step_mv - lsb_step_mv
let b4_step_error_mv = b4_step_mv - lsb_step_mv
echo "lsb_step_mv = $&lsb_step_mv"
echo "msb_step_mv = $&msb_step_mv"
echo "b5_step_mv = $&b5_step_mv"
echo "b4_step_mv = $&b4_step_mv"
echo "msb_step_error_mv = $&msb_step_error_mv"
echo "b5_step_error_mv = $&b5_step_error_mv"
echo "b4_step_error_mv = $&b4_step_error_mv"

.include $ROOT/benches/cpu_time.inc
.endc
.end
