# The power-up run at the end of CI

## Failure

In the CI run of 883a54a the power-up run (adc_vdd_ramp, 3.8 us of the whole converter, 1628 s of CPU) started at 05:26, after the other spec runs had started, because its row is the project's own and comes after the locked rows. With the last adc_ramp sample, started at 05:24, it held the last half hour of the run with most of the 8 cores idle. The whole CI took 5319 s, and the model and agreement runs added in front of it would have put it near the two hours.

## Cause

The run held the adc_ramp staircase of 1.25 mV steps, 163 cycles, although its row reads only the code faults.

## Fix

The power-up staircase steps by 2.5 mV, 82 cycles, and the transient ends at 2.98 us. At tt by hand (`signoff sim signoff/adc.toml adc_vdd_ramp --corner tt`) it took 1169 s of CPU with 0 code faults and calibration done at 0.285 us. The duplicate decision_time_crossing row left signoff/adc.toml, since signoff/slice.toml judges it on the same drawn slice, which saves four slice_decide runs.

## Later

The power-up run now converts forty 5 mV steps and ends at 2.58 us. In the CI run of e84605c it started 25 minutes in and still ended last, at 38 minutes, while the agreement's windows, read by three converter runs at once, ended at 33 minutes. The decision_time_crossing row is back in signoff/adc.toml on the merged slice, because on signoff's own flat extraction in signoff/slice.toml its four runs took about 290 s of CPU each against 33 s on the merged netlist, and the locked decision row still runs on both.
