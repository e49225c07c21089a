adc_vin_return: whole converter calibrates with vin at 0 V, holds vin there after cal_done, then steps it into the window

* supply
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5

* references through 50 ohm
vrefp refp_src 0 1.0
rrefp refp_src refp 50
vrefn refn_src 0 0.8
rrefn refn_src refn 50

* clock at 100 MHz, rising edges at 10 ns multiples
vclk clk_src 0 pulse(0 {vdd} -50p 100p 100p 4.9n 10n)
rclk clk_src clk 50

* reset released mid-cycle, so cal falls at 290 ns and cal_done rises at 330 ns
vrst rst_n 0 pwl(0 0 45n 0 45.1n {vdd})
vload trim_load 0 0

* vin at 0 V until the falling edge at 355 ns, then the middle of code 3 and from 395 ns that of code 12
* The levels are midway between taps 3 and 4 and between taps 12 and 13 of the ladder that the 50 ohm
* sources leave (0.809 to 0.991 V at tt), so that each lies half an LSB from its transitions.
vvin vin_src 0 pwl(0 0 355n 0 355.1n 0.8489 395n 0.8489 395.1n 0.9511)
rvin vin_src vin 50

.include $ROOT/analog/adc.sp
.include $ROOT/benches/adc_ramp_logic.inc

.csparam vddc = {vdd}
.option klu
.option interp
.control
set num_threads=1
save v(vin) v(vin_src) v(refp) v(refn) v(rst_n) v(cal_done) v(code0) v(code1) v(code2) v(code3)
+ v(adc_tap1) v(adc_tap8) v(adc_tap15)
tran 2.5n 450n
set wr_singlescale
set wr_vecnames
wrdata vin_return.txt v(vin) v(vin_src) v(refp) v(refn) v(rst_n) v(cal_done) v(code0) v(code1) v(code2)
+ v(code3) v(adc_tap1) v(adc_tap8) v(adc_tap15)
echo "vdd $&vddc" > vin_return_params.txt
echo "period_ns 10" >> vin_return_params.txt
echo "first_edge_ns 0" >> vin_return_params.txt
echo "latency_cycles 2" >> vin_return_params.txt
echo "vin_ohms 50" >> vin_return_params.txt
echo "step 355 3" >> vin_return_params.txt
echo "step 395 12" >> vin_return_params.txt
.include $ROOT/benches/cpu_time.inc
.endc
.end
