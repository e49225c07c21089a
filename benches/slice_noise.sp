slice input-referred noise, an estimate from .noise, lowest tap unless tap_level is given

.param tap_level=0.8125 cal_level=0
.param pattern=64

.include $ROOT/benches/slice_fixture.inc
.include $ROOT/benches/trim_pattern.inc

* tap behind its Thevenin resistance, vin through 50 ohm
vtap tapsrc 0 {tap_level}
rtap tapsrc tap 60
vin vinsrc 0 {tap_level} ac 1
rin vinsrc vin 50

* clock low, so the latch is a capacitive load in reset; code held
vclk clksrc 0 0
rclk clksrc clk 50
vcal calsrc 0 {cal_level}
rcal calsrc cal 50

xdut vin tap tap cal t0 t1 t2 t3 t4 t5 t6 clk_int nbias q vdd 0 slice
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

.include $ROOT/benches/cpu_time.inc
.endc
.end
