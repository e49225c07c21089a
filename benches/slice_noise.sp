slice input-referred noise on the lowest tap, an estimate from .noise

.param tap_level=0.8125 vin_level=0.8125 cal_level=0
.param code=32

* supply
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5

* bias stand-in, two reference units fed 20 uA at 27 C falling as T^-0.7 like the Vgs/R reference
bbias vdd nbias i=20u*pow((temper+273.15)/300.15,-0.7)
xr1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tap behind its Thevenin resistance, vin through 50 ohm
vtap tapsrc 0 {tap_level}
rtap tapsrc tap 60
vin vinsrc 0 {vin_level} ac 1
rin vinsrc vin 50

* clock low, so the latch is a capacitive load in reset; code held
vclk clksrc 0 0
rclk clksrc clk 50
vcal calsrc 0 {cal_level}
rcal calsrc cal 50
vt0 t0src 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 t1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 t5src 0 {vdd*(floor(code/32)-2*floor(code/64))}
rt0 t0src t0 50
rt1 t1src t1 50
rt2 t2src t2 50
rt3 t3src t3 50
rt4 t4src t4 50
rt5 t5src t5 50

xdut vin tap tap cal t0 t1 t2 t3 t4 t5 clk nbias q vdd 0 slice
cq q 0 5f

.control
* output noise integrated from 1 Hz to 10 GHz over the low-frequency gain, which counts the noise
* over the preamplifier's own bandwidth; preamplifier and trim banks, latch in reset
noise v(xdut.outp, xdut.outn) vin dec 20 1 10g
setplot noise1
let gain = onoise_spectrum[0] / inoise_spectrum[0]
set gain_dc = "$&gain"
setplot noise2
let input_noise_uv = 1e6 * onoise_total / $gain_dc
echo "gain_dc = $gain_dc"
echo "input_noise_uv = $&input_noise_uv"

rusage totalcputime > cpu.txt
fopen cpu_file cpu.txt r
fread cpu_line $cpu_file cpu_length
fclose $cpu_file
strstr cpu_at "$cpu_line" "="
let cpu_from = $cpu_at + 1
strslice cpu_text "$cpu_line" $&cpu_from 20
let cpu_s = $cpu_text
echo "cpu_s = $&cpu_s"
.endc
.end
