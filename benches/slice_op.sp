slice operating point on the lowest and highest taps

.param tap_level=0.8125 vin_level=0.8125 cal_level=0
.param pattern=64

.include $ROOT/benches/slice_fixture.inc
.include $ROOT/benches/trim_pattern.inc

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

xdut vin tap tap cal t0 t1 t2 t3 t4 t5 t6 clk_int nbias q vdd 0 slice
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

.include $ROOT/benches/cpu_time.inc
.endc
.end
