# Half-step device switched by cal

The first slice carried its half-step unit on outp at all times. slice_cal at tt with 16 mismatch samples gave residual offsets from -0.48 mV to +2.23 mV, centred near +0.9 mV, about half of the 1.7 mV trim step.

A device that is always present moves every code's threshold by the same amount, and the search absorbs it. A sign-only search keeps the largest code whose threshold is still at or above the tap, so the residual lies between zero and one step whatever the fixed device does.

The half-step unit is now switched off while cal is high and on in conversion. During the search every threshold sits half a step higher than in conversion, so the code that is kept lands within half a step of the tap once the unit is switched back in. With the same 16 samples the residual now runs from -1.03 mV to +0.93 mV.
