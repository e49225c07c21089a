# Integration setting of the converter benches

adc_ramp, adc_vdd_ramp and the agreement bench ran `tran 2.5n` with no step bound, so ngspice could take steps of 2.5 ns between the clock edges. One slice of the drawn converter held at pattern 64 on the lowest tap (benches/slice_stair.sp, tt) then read its 41 decisions in 0.25 mV steps about the threshold as 00001000001001011000110001011011111111111: the decisions wandered over about 4 mV on either side. The search bench had met the same effect earlier (bench-search-time-step.md), but the converter benches kept the unbounded step because a fresh calibration under a tighter setting settles some slices on a neighbouring code, which hid the integration error behind a different set of codes.

Cause: the latch resolves its input in a few hundred picoseconds, and with long steps the integration error rather than the input decides a near tie. In the whole converter the other fourteen slices and the logic force short steps at every edge, so the error there is far smaller than on a lone slice, but nothing showed that.

Fix: convergence is judged at fixed codes (review/converter.toml, meas/convergence.py, `make review-convergence`). The converter is loaded with the codes of its own calibration and every transition is located in 0.25 mV steps across a 2 mV window. Five settings were run at tt and slow on the slice of commit c8e2e71 against a reference with a 50 ps bound and reltol and trtol four times tighter. Every setting, the unbounded one included, stayed within 0.25 mV of the reference on all fifteen transitions. The converter benches now take a 150 ps bound with device bypass (`option bypass=1`), the cheapest setting that also reads the lone slice as the reference does. The records are doc/review/review-convergence-settings.txt (the five settings) and doc/review/review-convergence.txt (the benches' setting and the reference on the current slice at tt, slow and fast).

The reference itself dithers over one 0.25 mV step on the lone slice and over one or two steps on four to six of the fifteen windows of the converter (for example 000101111). Since the tightest setting shows it too, it is a property of the circuit, a small dependence of each decision on the one before, and not an integration error. A transition is therefore read as the first level of its window plus the count of 0 decisions less half a step (meas/agreement.py), which gives the midpoint of a clean crossing and the middle of a dithering band.
