slice decisions in 0.25 mV steps about its threshold, one integration setting a pass

.param stair_start=0.8125 stair_step=0.5m lead_offset=0
.param pattern=64 tap_level=0.8125

.include $ROOT/benches/slice_fixture.inc
.include $ROOT/benches/trim_pattern.inc

* tap behind its Thevenin resistance
vtap tapsrc 0 {tap_level}
rtap tapsrc tap 60

* vin staircase, one value a cycle stepping at the falling clock edges with 100 ps ramps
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

.csparam tap_c = {tap_level}

.control
set thr_center = "$&tap_c"
set thr_tmax = 50p
set thr_fine_first = 0
.include $ROOT/benches/threshold.inc
if $thr_found eq 0
  echo "slice_stair: no threshold in the search windows"
  quit 1
end
echo "threshold_v = $thr_value"

* 41 levels from -5 mV to +5 mV in cycles 2 to 42, each read 4.5 ns after its rising edge
let level = $thr_value - 5m - 0.25m
alterparam stair_start = $&level
alterparam stair_step = 0.25m
alterparam lead_offset = 0
* the converter benches' setting before the convergence record, the setting they take from it, a
* 100 ps bound alone, two looser bounds with bypass that would cost fewer time points (250 and
* 300 ps), then the reference, tighter in every option, last since its options stay set
foreach setting 1 2 3 5 6 4
  reset
  if $setting eq 1
    tran 2.5n 430n
  end
  if $setting eq 2
    option bypass=1
    tran 2.5n 430n 0 150p
    option bypass=0
  end
  if $setting eq 3
    tran 2.5n 430n 0 100p
  end
  if $setting eq 4
    option reltol=2.5e-4 trtol=1.75
    tran 2.5n 430n 0 50p
  end
  if $setting eq 5
    option bypass=1
    tran 2.5n 430n 0 250p
    option bypass=0
  end
  if $setting eq 6
    option bypass=1
    tran 2.5n 430n 0 300p
    option bypass=0
  end
  let half = 0.5 * mean(v(vdd))
  let k = 2
  set line = ""
  while k le 42
    let tread = k * 10n + 9.5n
    meas tran qv find v(q) at=$&tread
    if qv gt half
      set line = "{$line}1"
    else
      set line = "{$line}0"
    end
    let k = k + 1
  end
  echo "setting $setting decisions $line"
  rusage all
  destroy all
end

.include $ROOT/benches/cpu_time.inc
.endc
.end
