ladder tap error against the ideal division between stiff references

.param refp_level=1.0 refn_level=0.8

vrefp refp 0 {refp_level}
vrefn refn 0 {refn_level}
xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 ladder

.csparam refp_c = {refp_level}
.csparam refn_c = {refn_level}

.control
op
let lsb = (refp_c - refn_c)/16
let worst = 0
let k = 1
while k le 15
  let error = (v(tap{$&k}) - refn_c - k*lsb)/lsb
  echo "tap $&k error $&error lsb"
  if abs(error) gt worst
    let worst = abs(error)
  end
  let k = k + 1
end
echo "tap_error_lsb = $&worst"

let ladder_ohms = (v(refp) - v(refn))/(-i(vrefp))
echo "ladder_ohms = $&ladder_ohms"
.endc
.end
