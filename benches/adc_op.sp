adc_op: whole top's operating point in conversion and in calibration over vin, every tap and the vin pin current

.param vin_level=0.9 cal_level=0

* supply
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5

* references and vin through 50 ohm
vrefp refp_src 0 1.0
rrefp refp_src refp 50
vrefn refn_src 0 0.8
rrefn refn_src refn 50
vvin vin_src 0 {vin_level}
rvin vin_src vin 50

* clock low, cal and every trim pattern 1000000 from sources
vclk clk 0 0
vcal cal 0 {cal_level}
vlow trim_low 0 0
vhigh trim_high 0 {vdd}
rt0 t0 trim_low 50
rt1 t1 trim_low 50
rt2 t2 trim_low 50
rt3 t3 trim_low 50
rt4 t4 trim_low 50
rt5 t5 trim_low 50
rt6 t6 trim_high 50
rt7 t7 trim_low 50
rt8 t8 trim_low 50
rt9 t9 trim_low 50
rt10 t10 trim_low 50
rt11 t11 trim_low 50
rt12 t12 trim_low 50
rt13 t13 trim_high 50
rt14 t14 trim_low 50
rt15 t15 trim_low 50
rt16 t16 trim_low 50
rt17 t17 trim_low 50
rt18 t18 trim_low 50
rt19 t19 trim_low 50
rt20 t20 trim_high 50
rt21 t21 trim_low 50
rt22 t22 trim_low 50
rt23 t23 trim_low 50
rt24 t24 trim_low 50
rt25 t25 trim_low 50
rt26 t26 trim_low 50
rt27 t27 trim_high 50
rt28 t28 trim_low 50
rt29 t29 trim_low 50
rt30 t30 trim_low 50
rt31 t31 trim_low 50
rt32 t32 trim_low 50
rt33 t33 trim_low 50
rt34 t34 trim_high 50
rt35 t35 trim_low 50
rt36 t36 trim_low 50
rt37 t37 trim_low 50
rt38 t38 trim_low 50
rt39 t39 trim_low 50
rt40 t40 trim_low 50
rt41 t41 trim_high 50
rt42 t42 trim_low 50
rt43 t43 trim_low 50
rt44 t44 trim_low 50
rt45 t45 trim_low 50
rt46 t46 trim_low 50
rt47 t47 trim_low 50
rt48 t48 trim_high 50
rt49 t49 trim_low 50
rt50 t50 trim_low 50
rt51 t51 trim_low 50
rt52 t52 trim_low 50
rt53 t53 trim_low 50
rt54 t54 trim_low 50
rt55 t55 trim_high 50
rt56 t56 trim_low 50
rt57 t57 trim_low 50
rt58 t58 trim_low 50
rt59 t59 trim_low 50
rt60 t60 trim_low 50
rt61 t61 trim_low 50
rt62 t62 trim_high 50
rt63 t63 trim_low 50
rt64 t64 trim_low 50
rt65 t65 trim_low 50
rt66 t66 trim_low 50
rt67 t67 trim_low 50
rt68 t68 trim_low 50
rt69 t69 trim_high 50
rt70 t70 trim_low 50
rt71 t71 trim_low 50
rt72 t72 trim_low 50
rt73 t73 trim_low 50
rt74 t74 trim_low 50
rt75 t75 trim_low 50
rt76 t76 trim_high 50
rt77 t77 trim_low 50
rt78 t78 trim_low 50
rt79 t79 trim_low 50
rt80 t80 trim_low 50
rt81 t81 trim_low 50
rt82 t82 trim_low 50
rt83 t83 trim_high 50
rt84 t84 trim_low 50
rt85 t85 trim_low 50
rt86 t86 trim_low 50
rt87 t87 trim_low 50
rt88 t88 trim_low 50
rt89 t89 trim_low 50
rt90 t90 trim_high 50
rt91 t91 trim_low 50
rt92 t92 trim_low 50
rt93 t93 trim_low 50
rt94 t94 trim_low 50
rt95 t95 trim_low 50
rt96 t96 trim_low 50
rt97 t97 trim_high 50
rt98 t98 trim_low 50
rt99 t99 trim_low 50
rt100 t100 trim_low 50
rt101 t101 trim_low 50
rt102 t102 trim_low 50
rt103 t103 trim_low 50
rt104 t104 trim_high 50

.include $ROOT/analog/adc.sp

.csparam vddc = {vdd}

.control
let window = vector(15)
let worst_shift = 0
let cases_failed = 0

* the cases after the reference: conversion below, at the ends of and above the window, then
* calibration with vin at 0 V and at vdd
compose vin_levels values 0 0.8 1.0 0 0 0
compose cal_levels values 0 0 0 0 1 1
let vin_levels[3] = vddc
let vin_levels[5] = vddc
let cal_levels = cal_levels * vddc
let case_index = 0

* conversion with vin mid-window gives every tap its reference value
op
let k = 1
while k le 15
  let index = k - 1
  let const.window[$&index] = v(adc_tap{$&k})
  let k = k + 1
end
let conversion_vin_ua = 1e6 * (v(vin_src) - v(vin)) / 50
let conversion_refn_ua = 1e6 * (v(refn) - v(refn_src)) / 50
echo "conversion_vin_ua = $&conversion_vin_ua"
echo "conversion_refn_ua = $&conversion_refn_ua"

foreach case conv_0v conv_0v8 conv_1v0 conv_vdd cal_0v cal_vdd
  let level = const.vin_levels[$&const.case_index]
  let state = const.cal_levels[$&const.case_index]
  set vin_text = "$&level"
  set cal_text = "$&state"
  alterparam vin_level = $vin_text
  alterparam cal_level = $cal_text
  reset
  op
  let vin_ua = 1e6 * (v(vin_src) - v(vin)) / 50
  let refp_ua = 1e6 * (v(refp_src) - v(refp)) / 50
  let refn_ua = 1e6 * (v(refn) - v(refn_src)) / 50
  echo "{$case}_vin_ua = $&vin_ua"
  echo "{$case}_refp_ua = $&refp_ua"
  echo "{$case}_refn_ua = $&refn_ua"
  let case_shift = 0
  let k = 1
  while k le 15
    let index = k - 1
    let here = v(adc_tap{$&k})
    let there = const.window[$&index]
    let shift = 1000 * (here - there)
    echo "tap $case $&k: window $&there V, here $&here V, shift $&shift mV"
    if abs(shift) gt case_shift
      let case_shift = abs(shift)
    end
    let k = k + 1
  end
  echo "{$case}_shift_mv = $&case_shift"
  * against the 2 mV aim
  if case_shift gt 2
    echo "case $case: vin $vin_text V, cal $cal_text V, worst tap shift $&case_shift mV, fail"
    let const.cases_failed = const.cases_failed + 1
  else
    echo "case $case: vin $vin_text V, cal $cal_text V, worst tap shift $&case_shift mV, pass"
  end
  if case_shift gt const.worst_shift
    let const.worst_shift = case_shift
  end
  let const.case_index = const.case_index + 1
end
let tap_shift_mv = const.worst_shift
let cases_failed = const.cases_failed
echo "tap_shift_mv = $&tap_shift_mv"
echo "cases_failed = $&cases_failed"

.include $ROOT/benches/cpu_time.inc
.endc
.end
