slice operating point on the lowest and highest taps

.param tap_level=0.8125 vin_level=0.8125 cal_level=0
.param code=32

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5

* bias stand-in, two reference units fed 20 uA at 27 C falling as T^-0.7 like the Vgs/R reference
bbias vdd nbias i=20u*pow((temper+273.15)/300.15,-0.7)
xr1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tap behind its Thevenin resistance, vin through 50 ohm
vtap tapsrc 0 {tap_level}
rtap tapsrc tap 60
vin vinsrc 0 {vin_level}
rin vinsrc vin 50

* clock low, code held
vclk clksrc 0 0
rclk clksrc clk 50
vcal calsrc 0 {cal_level}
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
cq q 0 5f

.control
foreach level 0.8125 0.9875
  if $level lt 0.9
    set tap = lo
  else
    set tap = hi
  end
  alterparam tap_level = $level

* margins at balance
  alterparam vin_level = $level
  reset
  op
  let pair_margin = abs(@m.xdut.xpre.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xpre.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let tail_margin = @m.xdut.xpre.xt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xpre.xt.msky130_fd_pr__nfet_01v8[vdsat]
  let load_margin = abs(@m.xdut.xpre.xlp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xpre.xlp.msky130_fd_pr__pfet_01v8[vdsat])
  let pair_mv = 1000 * pair_margin
  let tail_mv = 1000 * tail_margin
  let load_mv = 1000 * load_margin
  let tail_v = v(xdut.xpre.tail)
  let out_v = v(xdut.outp)
  echo "pair_margin_mv_$tap = $&pair_mv"
  echo "tail_margin_mv_$tap = $&tail_mv"
  echo "load_margin_mv_$tap = $&load_mv"
  echo "tail_v_$tap = $&tail_v"
  echo "out_cm_v_$tap = $&out_v"

* gain from +-1 mV on vin
  let vp = $level + 1m
  alterparam vin_level = $&vp
  reset
  op
  let dp = v(xdut.outp) - v(xdut.outn)
  set dplus = "$&dp"
  let vm = $level - 1m
  alterparam vin_level = $&vm
  reset
  op
  let gain = ($dplus - (v(xdut.outp) - v(xdut.outn))) / 2m
  echo "gain_$tap = $&gain"
end

* calibration with vin at 0 V against vin on the tap, lowest tap
* the shift of v(inp) - v(inn) moves the threshold one for one
let supply_level = v(vdd)
alterparam tap_level = 0.8125
alterparam cal_level = $&supply_level
alterparam vin_level = 0.8125
reset
op
let dref = v(xdut.inp) - v(xdut.inn)
set dcal = "$&dref"
alterparam vin_level = 0
reset
op
let cal_vin0_shift_uv = 1e6 * abs(v(xdut.inp) - v(xdut.inn) - $dcal)
let leak_ua = 1e6 * (v(vinsrc) - v(vin)) / 50
echo "cal_vin0_shift_uv = $&cal_vin0_shift_uv"
echo "cal_vin0_leak_ua = $&leak_ua"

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
