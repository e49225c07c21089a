input switch resistance across the window

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5

* vin path, the two series devices of the slice with their gates at vdd as when cal is low
vlevel level 0 0.9
xs1 level vdd mid 0 sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 mid vdd far 0 sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
isink far 0 10u

* tap path, one device
xs4 level vdd near 0 sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
isink2 near 0 10u

.control
dc vlevel 0.78 1.02 10m
let series_kohm = (v(level) - v(far)) / 10u / 1000
let single_kohm = (v(level) - v(near)) / 10u / 1000
let vin_switch_kohm_max = vecmax(series_kohm)
let vin_switch_kohm_min = vecmin(series_kohm)
let tap_switch_kohm_max = vecmax(single_kohm)
echo "vin_switch_kohm_max = $&vin_switch_kohm_max"
echo "vin_switch_kohm_min = $&vin_switch_kohm_min"
echo "tap_switch_kohm_max = $&tap_switch_kohm_max"

.include $ROOT/benches/cpu_time.inc
.endc
.end
