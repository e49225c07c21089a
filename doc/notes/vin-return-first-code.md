# First code after vin returns into the window

## Failure

Runs of the whole converter on the extracted core with the logic co-simulated (vin, refp, refn and the clock through 50 ohm, 5 fF on each decision; not among the project's benches) held vin four cycles each at 0.86 V, 0 V, 0.905 V, VDD and 0.95 V after calibration, each step 0.5 ns long from a falling edge. The first code after 0 V to 0.905 V was 7 for 8 at fast, fast_hot_low and fast_highres. The first code after VDD to 0.95 V was 13 to 15 for 12 at fast, both crossings and tt. Every code from the second cycle after a step was right, and so was the first code after an in-window step. adc_vin_return, at tt on the schematic with nominal devices and from 0 V only, saw neither.

## Cause

With vin at VDD every preamplifier's common source rises, and the fifteen tails couple into the shared nbias line, which only the bias reference's 20 uA diode holds: at fast nbias rose from 657 to 690 mV, fell to 625 mV on the return and took three to four cycles to recover. With 1 nF on nbias as a diagnostic the first code after VDD was right, and the first code after 0 V was still 7, so that case lies in the slice's own recovery from a fully switched input pair.

## Fix

None in the circuit: the specification sets the 0.8 to 1.0 V window and no behaviour outside it, and a buck converter's error voltage re-enters the window far more slowly than these steps. The datasheet ("Input switches") says that the first code after vin steps back into the window from 0 V or VDD can be wrong.
