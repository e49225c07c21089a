adc_vdd_ramp: whole converter powers up on a 1 us VDD ramp, leaves reset 1 us after VDD reaches 90 %, calibrates with vin at 0 V, then converts a 5 mV staircase

* supply ramps from 0 to its level in 1 us, so it crosses 90 % at 0.9 us;
* its charge is integrated for the average current
vsupply vdd_src 0 pwl(0 0 1u {vdd})
rsupply vdd_src vdd_sense 0.5
vsense vdd_sense vdd 0
fcharge 0 qsupply vsense 1
ccharge qsupply 0 1
rcharge qsupply 0 1e12

* references through 50 ohm, present from the start
vrefp refp_src 0 1.0
rrefp refp_src refp 50
vrefn refn_src 0 0.8
rrefn refn_src refn 50

* clock at 100 MHz from the end of the ramp, rising edges at 10 ns multiples
vclk clk_src 0 pulse(0 {vdd} 999.95n 100p 100p 4.9n 10n)
rclk clk_src clk 50

* reset released mid-cycle at 1.905 us, the datasheet's minimum of 1 us after VDD reaches 90 %
vrst rst_n 0 pwl(0 0 1905n 0 1905.1n {vdd})
vload trim_load 0 0

* vin at 0 V through power-up and calibration, then from 0.80 V to 0.995 V by 5 mV a cycle from
* 2155 ns (250 ns after release, as in adc_ramp); the row counts code faults only, so forty levels
* that pass every code serve; the staircase moves only while the clock falls
vgate gate 0 pwl(0 0 2154.95n 0 2155.05n 1)
vramp ramp 0 pwl(0 0 5.05n 0 10005.05n 1000)
vsaw saw 0 pulse(0 1 5.05n 9.9n 0.1n 0 10n)
bvin vin_src 0 v = v(gate) * (0.80 + 5m * (v(ramp) - v(saw) - 215))
rvin vin_src vin 50

.include $ROOT/analog/adc.sp
.include $ROOT/benches/adc_ramp_logic.inc
* the bridges drive the trim lines at the full level from t = 0, while VDD still ramps;
* these lines drive gates only, and the logic is held in reset until 1.905 us

.csparam vddc = {vdd}
.ic v(qsupply)=0
.option klu
.option interp
.control
set num_threads=1
save v(vin) v(refp) v(refn) v(rst_n) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(qsupply)
.include $ROOT/benches/adc_trim_save.inc
* step bound and device bypass from the convergence record (doc/review/review-convergence.txt): at
* fixed codes its transitions stay within 0.25 mV of a reference with a 50 ps bound and reltol and
* trtol four times tighter, while a lone slice with no bound wanders over several mV
option bypass=1
tran 2.5n 2580n 0 150p
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(vin) v(refp) v(refn) v(rst_n) v(cal_done) v(code0) v(code1) v(code2) v(code3) v(qsupply)
echo "vdd $&vddc" > ramp_params.txt
echo "period_ns 10" >> ramp_params.txt
echo "first_edge_ns 0" >> ramp_params.txt
echo "latency_cycles 2" >> ramp_params.txt
.include $ROOT/benches/adc_trim_print.inc
rusage all
.include $ROOT/benches/cpu_time.inc
.endc
.end
