vin_step: full-window vin step at a falling clock edge, settled input at the next rising edge

.param pattern=64

.include $ROOT/benches/slice_fixture.inc
.include $ROOT/benches/trim_pattern.inc

* highest tap behind its Thevenin resistance, slice in conversion
vtap tapsrc 0 0.9875
rtap tapsrc tap 60
vcal calsrc 0 0
rcal calsrc cal 50

* vin 0.8 V, up to 1.0 V at the falling edge at 55 ns and back at 105 ns, 100 ps edges
vin vinsrc 0 pwl(0 0.8 55n 0.8 55.1n 1.0 105n 1.0 105.1n 0.8)
rin vinsrc vin 50

* clock at 100 MHz, rising edges at 10 ns multiples
vclk clksrc 0 pulse(0 {vdd} -50p 100p 100p 4.9n 10n)
rclk clksrc clk 50

xdut vin tap tap cal t0 t1 t2 t3 t4 t5 t6 clk_int nbias q vdd 0 slice
cq q 0 5f

.control
save v(xdut.inp) v(vin) v(clk_int) v(vdd)
tran 5p 160n 0 20p

* input at the buffered rising edge after each step against its value four edges later
let half = 0.5 * mean(v(vdd))
meas tran edge_up when v(clk_int)=half rise=1 td=56n
meas tran edge_up_late when v(clk_int)=half rise=1 td=96n
meas tran edge_down when v(clk_int)=half rise=1 td=106n
meas tran edge_down_late when v(clk_int)=half rise=1 td=146n
meas tran inp_up find v(xdut.inp) at=edge_up
meas tran inp_up_late find v(xdut.inp) at=edge_up_late
meas tran inp_down find v(xdut.inp) at=edge_down
meas tran inp_down_late find v(xdut.inp) at=edge_down_late
let error_up_mv = 1000 * (inp_up_late - inp_up)
let error_down_mv = 1000 * (inp_down - inp_down_late)
echo "step_error_up_mv = $&error_up_mv"
echo "step_error_down_mv = $&error_down_mv"
let step_error_mv = max(abs(error_up_mv), abs(error_down_mv))
echo "step_error_mv = $&step_error_mv"

.include $ROOT/benches/cpu_time.inc
.endc
.end
