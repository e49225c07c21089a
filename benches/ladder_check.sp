ladder tap voltages

vrefp refp_source 0 1.0
rrefp refp_source refp 50
vrefn refn_source 0 0.8
rrefn refn_source refn 50

* the slice input switches draw no dc current, so the taps are left unloaded
xladder refp refn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 0 ladder

.control
op
let ladder_ua = 1e6*(v(refp_source) - v(refp))/50
echo "ladder_ua = $&ladder_ua"
echo "refp_v = $&v(refp)"
echo "refn_v = $&v(refn)"

* tap voltages and segment drops
let segment = vector(16)
let below = v(refn)
let k = 1
while k le 15
  let here = v(tap{$&k})
  echo "tap{$&k}_v = $&here"
  let segment[k-1] = here - below
  let below = here
  let k = k + 1
end
let segment[15] = v(refp) - below

let mean_drop = mean(segment)
let deviation_mv = 1e3*vecmax(abs(segment - mean_drop))
let segment_mv = 1e3*mean_drop
echo "segment_mv = $&segment_mv"
echo "segment_deviation_mv = $&deviation_mv"

.include $ROOT/benches/cpu_time.inc
.endc
.end
