slice threshold at every trim value on the lowest tap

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
set thr_fine_first = 0
set thr_center = 0.8125

* value 36, then upwards and downwards, each search starting from the last step
* every value takes the pattern that fills the bits from the msb down
alterparam pattern = 68
.include $ROOT/benches/threshold.inc
if $thr_found eq 0
  echo "slice_trim: no threshold at value 36"
  quit 1
end
set mid_value = $thr_value
setplot const
compose trim_thresholds start=0 stop=71 step=1
let trim_thresholds = trim_thresholds * 0
let const.trim_thresholds[36] = $mid_value - 0.8125
set thr_fine_first = 1
set guess_step = -1.1m
set previous = $mid_value
foreach pattern 69 70 71 80 81 82 83 84 85 86 87 96 97 98 99 100 101 102 103 112 113 114 115 116 117 118 119 120 121 122 123 124 125 126 127 67 66 65 64 55 54 53 52 51 50 49 48 39 38 37 36 35 34 33 32 23 22 21 20 19 18 17 16 7 6 5 4 3 2 1 0
  let value = 32 * (floor($pattern / 64) - 2 * floor($pattern / 128)) + 16 * (floor($pattern / 32) - 2 * floor($pattern / 64)) + 8 * (floor($pattern / 16) - 2 * floor($pattern / 32)) + 8 * (floor($pattern / 8) - 2 * floor($pattern / 16)) + 4 * (floor($pattern / 4) - 2 * floor($pattern / 8)) + 2 * (floor($pattern / 2) - 2 * floor($pattern / 4)) + $pattern - 2 * floor($pattern / 2)
  if value eq 35
    set previous = $mid_value
    set guess_step = 1.1m
  end
  let guess = $previous + $guess_step
  set thr_center = "$&guess"
  alterparam pattern = $pattern
  .include $ROOT/benches/threshold.inc
  if $thr_found eq 0
    echo "slice_trim: no threshold at pattern $pattern"
    quit 1
  end
  let step_now = $thr_value - $previous
  set guess_step = "$&step_now"
  set previous = $thr_value
  let const.trim_thresholds[$&value] = $thr_value - 0.8125
end

* figures, thresholds referred to the tap
let thresholds = const.trim_thresholds
wrdata trim_thresholds.txt thresholds
let steps = -(thresholds[1,71] - thresholds[0,70]) * 1000
let trim_range_hi_mv = thresholds[0] * 1000
let trim_range_lo_mv = thresholds[71] * 1000
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let monotonic = vecmin(steps) gt 0
echo "trim_range_lo_mv = $&trim_range_lo_mv"
echo "trim_range_hi_mv = $&trim_range_hi_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "monotonic = $&monotonic"
let msb_step_mv = steps[31]
echo "msb_step_mv = $&msb_step_mv"

.include $ROOT/benches/cpu_time.inc
.endc
.end
