analog core taps against the ideal division, with the fifteen slices on them

* held still: clock low, cal and every trim bit low, vin mid-window
.param refp_level=1.0 refn_level=0.8 vin_level=0.9

vvdd vdd 0 {vdd}
vrefp refp 0 {refp_level}
vrefn refn 0 {refn_level}
vvin vin 0 {vin_level}
vclk clk 0 0
xcore vdd 0 vin refp refn clk 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 core

.csparam refp_c = {refp_level}
.csparam refn_c = {refn_level}

.control
op
let lsb = (refp_c - refn_c)/16
let worst = 0
let k = 1
while k le 15
  * a let that fails keeps the old value, so a tap that cannot be read stays at 1000 LSB
  let error = 1000
  let error = (v(xcore.tap{$&k}) - refn_c - k*lsb)/lsb
  echo "tap $&k error $&error lsb"
  if abs(error) gt worst
    let worst = abs(error)
  end
  let k = k + 1
end
echo "tap_error_lsb = $&worst"
let nbias_mv = 1000*v(xcore.nbias)
echo "nbias at $&nbias_mv mV"
.endc
.end
