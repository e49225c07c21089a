slice clock to q at 50 mV and 1 mV overdrive on the lowest tap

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

* 50 mV about the tap, then 1 mV about the threshold
foreach drive 50m 1m
  if $drive gt 10m
    set centre = 0.8125
  else
    set thr_center = 0.8125
    alterparam lead_offset = 0
    .include $ROOT/benches/threshold.inc
    if $thr_found eq 0
      echo "clk_to_q: no threshold in the search windows"
      quit 1
    end
    set centre = $thr_value
  end
  set fastest = 1
  set slowest = 0
  foreach sense 1 -1
    let level = $centre + $sense * $drive
    let lead = -20 * $sense * $drive
    alterparam stair_start = $&level
    alterparam stair_step = 0
    alterparam lead_offset = $&lead
    reset
    tran 5p 30n 0 5p
    let half = 0.5 * mean(v(vdd))
    meas tran clk_edge when v(clk_int)=half rise=1 td=22n
    meas tran q_edge when v(q)=half cross=1 td=22n
    let delay = (q_edge - clk_edge) * 1e9
    if delay gt $slowest
      set slowest = "$&delay"
    end
    if delay lt $fastest
      set fastest = "$&delay"
    end
    destroy all
  end
  if $drive gt 10m
    echo "clk_to_q_50mv_min_ns = $fastest"
    echo "clk_to_q_50mv_max_ns = $slowest"
  else
    echo "clk_to_q_1mv_min_ns = $fastest"
    echo "clk_to_q_1mv_max_ns = $slowest"
  end
end

.include $ROOT/benches/cpu_time.inc
.endc
.end
