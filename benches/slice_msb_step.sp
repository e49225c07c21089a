slice thresholds at trim codes 30, 31 and 32 on the lowest tap: the step at the MSB, where both banks exchange
* their whole switched width, against the step below it, for runs under mismatch

.param stair_start=0.8125 stair_step=0.5m lead_offset=0
.param code=32

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5

* bias stand-in, two reference units fed 20 uA at 27 C falling as T^-0.7 like the Vgs/R reference
bbias vdd nbias i=20u*pow((temper+273.15)/300.15,-0.7)
xr1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
vt0 t0src 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 t5src 0 {vdd*(floor(code/32)-2*floor(code/64))}
rt0 t0src t0 50
rt1 t1src t1 50
rt2 t2src t2 50
rt3 t3src t3 50
rt4 t4src t4 50
rt5 t5src t5 50

xdut vin tap tap cal t0 t1 t2 t3 t4 t5 clk nbias q vdd 0 slice

* logic bridge input
cq q 0 5f

.control
set thr_tmax = 50p
set thr_fine_first = 0
set thr_center = 0.8125
setplot const
compose msb_thresholds start=0 stop=2 step=1
set thr_fine_first = 0
foreach code 32 31 30
  alterparam code = $code
  .include $ROOT/benches/threshold.inc
  if $thr_found eq 0
    echo "slice_msb_step: no threshold at code $code"
    quit 1
  end
  let const.msb_thresholds[32 - $code] = $thr_value
  set thr_center = $thr_value
  set thr_fine_first = 1
end

* steps as the threshold falls with a rising code, in mV
let thresholds = const.msb_thresholds
let msb_step_mv = (thresholds[1] - thresholds[0]) * 1000
let lsb_step_mv = (thresholds[2] - thresholds[1]) * 1000
let msb_step_error_mv = msb_step_mv - lsb_step_mv
echo "msb_step_mv = $&msb_step_mv"
echo "lsb_step_mv = $&lsb_step_mv"
echo "msb_step_error_mv = $&msb_step_error_mv"

rusage totalcputime > cpu.txt
fopen cpu_file cpu.txt r
fread cpu_line $cpu_file cpu_length
fclose $cpu_file
strstr cpu_at "$cpu_line" "="
let cpu_from = $cpu_at + 1
strslice cpu_text "$cpu_line" $&cpu_from 20
let cpu_s = $cpu_text
echo "cpu_s = $&cpu_s"
.endc
.end
