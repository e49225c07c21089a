trim_settle: the largest trim exchange in calibration, settled before the next latch decision

* pattern 0101111 (value 31) to 1000000 (value 32) at the rising edge at 50 ns, 1 ns after it as from the
* logic; the latch decides at the next rising edge
.param pattern_before=47 pattern_after=64

.include $ROOT/benches/slice_fixture.inc

* lowest tap behind its Thevenin resistance, slice in calibration; the positive input's tap moves
* 1 mV at 150 ns to give the gain that refers the outputs to the input
vtap tapsrc 0 pwl(0 0.8125 150n 0.8125 150.1n 0.8135)
rtap tapsrc tap 60
vtapn tapnsrc 0 0.8125
rtapn tapnsrc tapn 60
vcal calsrc 0 {vdd}
rcal calsrc cal 50
vin vinsrc 0 0
rin vinsrc vin 50

* clock at 100 MHz, rising edges at 10 ns multiples
vclk clksrc 0 pulse(0 {vdd} -50p 100p 100p 4.9n 10n)
rclk clksrc clk 50

* trim lines step 1 ns after the edge with 100 ps edges
.func bit(p, k) {floor(p / pow(2, k)) - 2 * floor(p / pow(2, k + 1))}
vt0 t0src 0 pwl(0 {vdd*bit(pattern_before,0)} 51n {vdd*bit(pattern_before,0)} 51.1n {vdd*bit(pattern_after,0)})
vt1 t1src 0 pwl(0 {vdd*bit(pattern_before,1)} 51n {vdd*bit(pattern_before,1)} 51.1n {vdd*bit(pattern_after,1)})
vt2 t2src 0 pwl(0 {vdd*bit(pattern_before,2)} 51n {vdd*bit(pattern_before,2)} 51.1n {vdd*bit(pattern_after,2)})
vt3 t3src 0 pwl(0 {vdd*bit(pattern_before,3)} 51n {vdd*bit(pattern_before,3)} 51.1n {vdd*bit(pattern_after,3)})
vt4 t4src 0 pwl(0 {vdd*bit(pattern_before,4)} 51n {vdd*bit(pattern_before,4)} 51.1n {vdd*bit(pattern_after,4)})
vt5 t5src 0 pwl(0 {vdd*bit(pattern_before,5)} 51n {vdd*bit(pattern_before,5)} 51.1n {vdd*bit(pattern_after,5)})
vt6 t6src 0 pwl(0 {vdd*bit(pattern_before,6)} 51n {vdd*bit(pattern_before,6)} 51.1n {vdd*bit(pattern_after,6)})
rt0 t0src t0 50
rt1 t1src t1 50
rt2 t2src t2 50
rt3 t3src t3 50
rt4 t4src t4 50
rt5 t5src t5 50
rt6 t6src t6 50

xdut vin tap tapn cal t0 t1 t2 t3 t4 t5 t6 clk_int nbias q vdd 0 slice
cq q 0 5f

.control
save v(xdut.outp) v(xdut.outn) v(clk_int) v(vdd)
tran 5p 200n 0 20p

* preamp outputs just before the buffered rising edges: the one before the exchange, the next one,
* one 90 ns later, and one after the 1 mV tap step
let half = 0.5 * mean(v(vdd))
meas tran edge_before when v(clk_int)=half rise=1 td=44n
meas tran edge_next when v(clk_int)=half rise=1 td=54n
meas tran edge_late when v(clk_int)=half rise=1 td=134n
meas tran edge_gain when v(clk_int)=half rise=1 td=184n
let at_before = edge_before - 50p
let at_next = edge_next - 50p
let at_late = edge_late - 50p
let at_gain = edge_gain - 50p
meas tran outp_before find v(xdut.outp) at=at_before
meas tran outn_before find v(xdut.outn) at=at_before
let out_before = outp_before - outn_before
meas tran outp_next find v(xdut.outp) at=at_next
meas tran outn_next find v(xdut.outn) at=at_next
let out_next = outp_next - outn_next
meas tran outp_late find v(xdut.outp) at=at_late
meas tran outn_late find v(xdut.outn) at=at_late
let out_late = outp_late - outn_late
meas tran outp_gain find v(xdut.outp) at=at_gain
meas tran outn_gain find v(xdut.outn) at=at_gain
let out_gain = outp_gain - outn_gain
let gain = (out_gain - out_late) / 1m
let exchange_mv = 1000 * (out_late - out_before) / gain
let settle_error_mv = 1000 * abs(out_next - out_late) / abs(gain)
echo "preamp_gain = $&gain"
echo "exchange_input_mv = $&exchange_mv"
echo "settle_error_mv = $&settle_error_mv"

.include $ROOT/benches/cpu_time.inc
.endc
.end
