# Model thresholds from the preamplifier's DC balance alone

## Failure

The first model bench took the balance at every trim value from DC sweeps of the preamplifier on the extracted slice, with the latch in reset. In the agreement bench at tt (fifteen codes from value 4 to value 67 loaded through trim_load, both ramped in 1.25 mV steps) every transistor transition lay above the model's, by 2.5 mV on slice 1 (value 4) rising to 6.25 mV on slice 15 (value 67). The largest difference, 0.5 LSB, was twice the specification's 0.25 LSB.

## Cause

The DC balance does not depend on the common mode (within 0.07 mV between 0.82 V and 0.98 V at values 4, 35 and 67), so the difference came from the decision. slice_search's staircases on the extracted slice at tt, lowest tap, put the thresholds the latch decides at +41.79, +4.88 and -33.53 mV for values 4, 35 and 67, against a DC balance of +38.94, 0.00 and -40.24 mV. The decided thresholds lie on the line 0.950 x balance + 4.80 mV within 0.07 mV. The offset is the drawn latch's own systematic offset referred through the preamplifier's gain of about 1.3, and the slope means that the latch sees about 5 % less of the trim than the DC balance gives, one that grows with the load imbalance.

## Fix

The model bench keeps the DC balance's shape at every value and places it on the line through the three decided thresholds (latch_scale and latch_offset_mv in its output). At tt it gives 0.950 and 4.80 mV, at slow 0.954 and 4.67 mV, at fast 0.961 and 5.40 mV, with the line within 0.07 mV of the decided points. The agreement bench at tt then gave 0.1 LSB, one ramp step on one comparator, and the same transitions on the other fourteen. Calibration trims the latch's offset out with the rest, so the converter's residual offset is unaffected. The spread of the raw offsets in the model comes from the preamplifier's balance under the kit's mismatch and still leaves out the latch's own mismatch.
