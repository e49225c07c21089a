bias reference start-up

.param ramp_us=0.1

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

* fifteen tails and 400 um of nbias wire
.subckt nbias_load nbias drain
x1 nbias drain tail_load
x2 nbias drain tail_load
x3 nbias drain tail_load
x4 nbias drain tail_load
x5 nbias drain tail_load
x6 nbias drain tail_load
x7 nbias drain tail_load
x8 nbias drain tail_load
x9 nbias drain tail_load
x10 nbias drain tail_load
x11 nbias drain tail_load
x12 nbias drain tail_load
x13 nbias drain tail_load
x14 nbias drain tail_load
x15 nbias drain tail_load
cwire_nbias nbias 0 40f
.ends nbias_load

* the bias current is read from the fifteen tails (120 units against the reference's two), so that
* the drawn reference needs no probe inside it
.param tail_share = {2/120}

* start on a supply ramp
vramp ramp_source 0 pwl(0 0 {ramp_us*1u} {vdd})
rramp ramp_source vdd_ramp 0.5
xramp vdd_ramp 0 nbias_ramp bias
vtail_ramp tail_ramp 0 0.35
xramp_load nbias_ramp tail_ramp nbias_load

* start from full supply with the loop held at zero current
vheld held_source 0 {vdd}
rheld held_source vdd_held 0.5
xheld vdd_held 0 nbias_held bias
vtail_held tail_held 0 0.35
xheld_load nbias_held tail_held nbias_load
.ic v(vdd_held)={vdd} v(xheld.pgate)={vdd} v(xheld.kick)={vdd} v(xheld.sense)=0 v(xheld.vref)=0 v(nbias_held)=0

.csparam stop_time = {ramp_us*1.2e-6 + 10e-6}
.csparam share = {tail_share}

.nodeset v(xheld.pgate)={vdd-0.8} v(xheld.sense)=1.1 v(xheld.vref)=0.5

.control
save v(vdd_ramp) v(vdd_held) i(vtail_ramp) i(vtail_held)

* conducting state from the operating point
op
let bias_ua = -1e6 * share * i(vtail_held)
echo "bias_ua = $&bias_ua"
set conducting = $&bias_ua

tran 5n $&stop_time 0 20n uic
let i_ramp = -share * i(vtail_ramp)
let i_held = -share * i(vtail_held)
let i_on = 0*time + 1e-6*$conducting
let vdd_ramp = v(vdd_ramp)
let vdd_held = v(vdd_held)
set wr_singlescale
set wr_vecnames
wrdata bias_start.txt vdd_ramp i_ramp vdd_held i_held i_on

.include $ROOT/benches/cpu_time.inc
.endc
.end
