slice_search: one slice on the lowest tap, one step of a calibration or threshold search

* the driver meas/slice_search.py puts the header, the cells and these parameters in front
* calibrate: 1 runs the search, 0 loads the pattern bit0..bit6 through trim_load
* vin is 0 V until gate_ns, then base + step * (m - 50) in cycle m, stepping at falling clock edges
* first_m..last_m are the cycles whose decisions are read

* supply, bias reference and clock buffer loaded as in the converter
.include $ROOT/benches/slice_fixture.inc

* lowest tap behind its thevenin resistance of the ladder and the 50 ohm sources
vtap tap_src 0 0.8125
rtap tap_src tapn 101

* comparator noise on the positive tap path only, so it acts while cal is high
vnoise tapp tapn dc 0 trrandom(2 10n 0 {noise_v} 0)

* vin staircase
vgate gate 0 pwl(0 0 {gate_ns * 1n} 0 {gate_ns * 1n + 0.1n} 1)
vbase base 0 {base}
vstep stepv 0 {step}
vramp ramp 0 pwl(0 0 5n 0 5005n 500)
vsaw saw 0 pulse(0 1 5n 9.9n 0.1n 0 10n)
bvin vin_src 0 v = v(gate) * (v(base) + v(stepv) * (v(ramp) - v(saw) - 50))
rvin vin_src vin 50

* clock at 100 MHz, rising edges at 10 ns multiples
vclk clk_src 0 pulse(0 {vdd} -50p 100p 100p 4.9n 10n)
rclk clk_src clk 50

* reset released mid-cycle
vrst rst_n 0 pwl(0 0 45n 0 45.1n {vdd})
vload trim_load 0 {(1 - calibrate) * vdd}
vti0 ti0 0 {bit0 * vdd}
vti1 ti1 0 {bit1 * vdd}
vti2 ti2 0 {bit2 * vdd}
vti3 ti3 0 {bit3 * vdd}
vti4 ti4 0 {bit4 * vdd}
vti5 ti5 0 {bit5 * vdd}
vti6 ti6 0 {bit6 * vdd}

xdut vin tapp tapn cal t0 t1 t2 t3 t4 t5 t6 clk_int nbias q vdd 0 slice
cwire_q q 0 5f

* one-channel logic, co-simulated
abridge_in [clk rst_n trim_load q ti0 ti1 ti2 ti3 ti4 ti5 ti6]
+ [d_clk d_rst_n d_load d_q d_ti0 d_ti1 d_ti2 d_ti3 d_ti4 d_ti5 d_ti6] to_digital
alogic [d_clk d_rst_n d_load d_q d_ti0 d_ti1 d_ti2 d_ti3 d_ti4 d_ti5 d_ti6]
+ [d_cal d_cal_done d_code0 d_code1 d_code2 d_code3 d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_flag] logic
abridge_out [d_cal d_cal_done d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_flag]
+ [cal cal_done t0 t1 t2 t3 t4 t5 t6 range_flag] to_analog
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
* 1 ns as in adc_ramp: at 10 ps the logic logged time reversals after rejected analog steps
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/adc_logic_cosim_1.vvp"] delay=1n

.csparam vddc = {vdd}
.csparam first_m = {first_m}
.csparam last_m = {last_m}
.csparam stop_time = {(last_m + 1) * 10n + 6n}
.csparam read_time = {(last_m + 1) * 10n + 5n}

.option klu

.control
save v(q) v(cal) v(cal_done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(range_flag)
* decisions near the threshold follow the integration error unless the step is bounded: at 1 ns they
* wandered over 1 mV of input, while 100 ps holds the codes of a 50 ps bound and its residuals within
* one 0.05 mV step (doc/review/review-convergence-settings.txt)
tran 1n $&stop_time 0 100p
let half = vddc / 2

* the code the slice holds at the end
meas tran code_bit0 find v(t0) at=$&read_time
meas tran code_bit1 find v(t1) at=$&read_time
meas tran code_bit2 find v(t2) at=$&read_time
meas tran code_bit3 find v(t3) at=$&read_time
meas tran code_bit4 find v(t4) at=$&read_time
meas tran code_bit5 find v(t5) at=$&read_time
meas tran code_bit6 find v(t6) at=$&read_time
meas tran flag find v(range_flag) at=$&read_time
meas tran done_at when v(cal_done)=half rise=1

* decisions of the staircase, read 4.8 ns after each rising edge
let m = first_m
while m <= last_m
  let tq = (m + 1) * 10n + 4.8n
  meas tran qm find v(q) at=$&tq
  echo "decision $&m $&qm"
  let m = m + 1
end
rusage time
.endc
.end
