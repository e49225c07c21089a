bias reference operating point

* nbias load, one slice tail of eight units
.subckt tail_load nbias drain
x1 drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
x2 drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
x3 drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
x4 drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
x5 drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
x6 drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
x7 drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
x8 drain nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tail_load

vsup supply 0 {vdd}
rsup supply vdd 0.5
xb vdd 0 nbias bias

* one tail measured, fourteen as load, 400 um of wire
vtail tail 0 0.35
vprobe tail probe_drain 0
xtail1 nbias probe_drain tail_load
xtail2 nbias tail tail_load
xtail3 nbias tail tail_load
xtail4 nbias tail tail_load
xtail5 nbias tail tail_load
xtail6 nbias tail tail_load
xtail7 nbias tail tail_load
xtail8 nbias tail tail_load
xtail9 nbias tail tail_load
xtail10 nbias tail tail_load
xtail11 nbias tail tail_load
xtail12 nbias tail tail_load
xtail13 nbias tail tail_load
xtail14 nbias tail tail_load
xtail15 nbias tail tail_load
cwire_nbias nbias 0 40f

.nodeset v(xb.pgate)={vdd-0.8} v(xb.sense)=1.1 v(xb.vref)=0.5
.csparam supply_level = {vdd}

.control
save all @m.xb.xd1.msky130_fd_pr__nfet_01v8[id] @m.xb.xd2.msky130_fd_pr__nfet_01v8[id]
op

* saturation margin of every device
set pmos = ( xp1a xp1b xp1c xp1d xp1e xp2a xp2b xp2c xp2d xp2e xp3a xp3b xp3c xp3d )
set nlvt = ( xn1a xn1b xn1c xn1d xn1e xn1f xn1g xn1h xn2a xn2b xn2c xn2d )
set nstd = ( xd1 xd2 )
let margin_min_mv = 1e3
foreach device $pmos
  let margin = 1e3*(abs(@m.xb.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xb.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo "margin_{$device}_mv = $&margin"
  let margin_min_mv = min(margin_min_mv, margin)
end
foreach device $nlvt
  let margin = 1e3*(@m.xb.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xb.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "margin_{$device}_mv = $&margin"
  let margin_min_mv = min(margin_min_mv, margin)
end
foreach device $nstd
  let margin = 1e3*(@m.xb.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xb.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "margin_{$device}_mv = $&margin"
  let margin_min_mv = min(margin_min_mv, margin)
end

* start-up devices sit in triode or off by design and are left out of the minimum
let margin = 1e3*(@m.xb.xs1.msky130_fd_pr__nfet_01v8[vds] - @m.xb.xs1.msky130_fd_pr__nfet_01v8[vdsat])
echo "margin_xs1_mv = $&margin"
let margin = 1e3*(abs(@m.xb.xs2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xb.xs2.msky130_fd_pr__pfet_01v8[vdsat]))
echo "margin_xs2_mv = $&margin"
let margin = 1e3*(@m.xb.xs3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xb.xs3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "margin_xs3_mv = $&margin"
echo "margin_min_mv = $&margin_min_mv"

let nbias_ua = 1e6*(@m.xb.xd1.msky130_fd_pr__nfet_01v8[id] + @m.xb.xd2.msky130_fd_pr__nfet_01v8[id])
let tail_ua = 1e6*i(vprobe)
let supply_ua = -1e6*i(vsup)
echo "nbias_ua = $&nbias_ua"
echo "tail_ua = $&tail_ua"
echo "nbias_v = $&v(nbias)"
echo "supply_ua = $&supply_ua"
set nominal = $&nbias_ua

* lowest supply that holds nbias within 5 %, swept down from the running point
dc vsup $&supply_level 0.8 -5m
let diode_ua = 1e6*(@m.xb.xd1.msky130_fd_pr__nfet_01v8[id] + @m.xb.xd2.msky130_fd_pr__nfet_01v8[id])
let low_limit = 0.95*$nominal
meas dc supply_min find v-sweep when diode_ua=low_limit cross=1
let headroom_v = $&supply_level - supply_min
echo "headroom_v = $&headroom_v"

.include $ROOT/benches/cpu_time.inc

.endc
.end
