# Integration setting of the converter benches

adc_ramp, adc_vdd_ramp and the agreement bench ran `tran 2.5n` with no step bound, so ngspice could take steps of 2.5 ns between the clock edges. One slice of the drawn converter held at pattern 64 on the lowest tap (benches/slice_stair.sp, tt) then read its 41 decisions in 0.25 mV steps about the threshold as 00001000001001011000110001011011111111111: the decisions wandered over about 4 mV on either side. The search bench had met the same effect earlier (bench-search-time-step.md), but the converter benches kept the unbounded step because a fresh calibration under a tighter setting settles some slices on a neighbouring code, which hid the integration error behind a different set of codes.

Cause: the latch resolves its input in a few hundred picoseconds, and with long steps the integration error rather than the input decides a near tie. In the whole converter the other fourteen slices and the logic force short steps at every edge, so the error there is far smaller than on a lone slice, but nothing showed that.

Fix: convergence is judged at fixed codes (review/converter.toml, meas/convergence.py, `make review-convergence`). The converter is loaded with the codes of its own calibration and every transition is located in 0.25 mV steps across a window of about 2 mV, against a reference with a 50 ps bound and reltol and trtol four times tighter. Five settings were run at tt and slow on the slice of commit c8e2e71, and three at tt, slow and fast on the current slice. In the whole converter every setting stayed within 0.25 mV of the reference on every transition, and on the current slice the unbounded one reproduced the reference's decisions bit for bit. On the lone slice only a bounded step did. The converter benches therefore take a 150 ps bound with device bypass (`option bypass=1`), the cheapest setting that meets both: within 0.25 mV of the reference in the converter, and the reference's own decisions on the lone slice. It costs about a fifth more iterations than the unbounded step. The records are doc/review/review-convergence-settings.txt (the five settings) and doc/review/review-convergence.txt (the current slice).

The reference itself dithers over one 0.25 mV step on the lone slice and over one or two steps on up to twelve of the fifteen windows of the converter at tt and slow (for example 000101111), and on none at fast. Since the tightest setting shows it too, it is a property of the circuit, a small dependence of each decision on the one before, and not an integration error. A transition is therefore read as the first level of its window plus the count of 0 decisions less half a step (meas/agreement.py), which gives the midpoint of a clean crossing and the middle of a dithering band.
