clock buffer edges

* stand-in for one latch clock input, inverter gates of about 50 ff
.subckt latch_clock clk load_supply
xn out clk 0 0 sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58
xp out clk load_supply load_supply sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58
.ends latch_clock

vsup supply 0 {vdd}
rsup supply vdd 0.5
vload load_supply 0 {vdd}

vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clk_source clk_in 50
xclock clk_in clk_out vdd 0 clock

* fifteen latches and 400 um of wire
x1 clk_out load_supply latch_clock
x2 clk_out load_supply latch_clock
x3 clk_out load_supply latch_clock
x4 clk_out load_supply latch_clock
x5 clk_out load_supply latch_clock
x6 clk_out load_supply latch_clock
x7 clk_out load_supply latch_clock
x8 clk_out load_supply latch_clock
x9 clk_out load_supply latch_clock
x10 clk_out load_supply latch_clock
x11 clk_out load_supply latch_clock
x12 clk_out load_supply latch_clock
x13 clk_out load_supply latch_clock
x14 clk_out load_supply latch_clock
x15 clk_out load_supply latch_clock
cwire_clk_out clk_out 0 40f

.csparam low_level = {0.2*vdd}
.csparam high_level = {0.8*vdd}
.csparam mid_level = {0.5*vdd}

.control
save v(clk_in) v(clk_out) i(vsup)
tran 2p 31n

* second and third cycles, after the first edge has settled the chain
meas tran rise_s trig v(clk_out) val=$&low_level rise=2 targ v(clk_out) val=$&high_level rise=2
meas tran fall_s trig v(clk_out) val=$&high_level fall=2 targ v(clk_out) val=$&low_level fall=2
meas tran delay_rise_s trig v(clk_in) val=$&mid_level rise=2 targ v(clk_out) val=$&mid_level rise=2
meas tran delay_fall_s trig v(clk_in) val=$&mid_level fall=2 targ v(clk_out) val=$&mid_level fall=2
meas tran high_s trig v(clk_out) val=$&mid_level rise=2 targ v(clk_out) val=$&mid_level fall=2
meas tran charge integ i(vsup) from=11n to=31n

let rise_ps = 1e12*rise_s
let fall_ps = 1e12*fall_s
let edge_ps = max(rise_ps, fall_ps)
let delay_ps = 1e12*max(delay_rise_s, delay_fall_s)
let duty_pct = 10*1e9*high_s
let supply_ua = -1e6*charge/20e-9
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "edge_ps = $&edge_ps"
echo "delay_ps = $&delay_ps"
echo "duty_pct = $&duty_pct"
echo "supply_ua = $&supply_ua"

.include $ROOT/benches/cpu_time.inc
.endc
.end
