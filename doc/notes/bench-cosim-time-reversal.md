# Time reversal messages of the co-simulated logic

At the slow and fast corners the adc_ramp log holds "XSPICE time is behind vtime" and "time reversal ... in Icarus Shim VPI" messages in the sign-off run: none in the nominal tt run, 6 at slow, 60 at fast, 0 to 4 in the tt and slow mismatch samples and 45 to 51 in the fast ones. Each one falls 15 to 25 ps after a rising clock edge at which the logic changes a trim bit or cal. The analog solver rejects a step after the logic has already been advanced to its end and retries about 10 ps earlier, and the Icarus interface cannot move the logic back.

The logic's outputs change only on clock edges and reach the bridges 10 ps later, so a retry inside that window leaves the same trim and cal levels on the analog side. The codes of those runs match the ideal transfer of the measured pin voltages with no code fault, which is consistent with no lost event. The messages are not suppressed. signoff takes no figure from a run whose ngspice log holds an error, so function_corners and cal_time at slow and fast, and dnl in eight of its nine samples, are not measured, and the three rows stay in signoff/pending. The fix has to remove the step rejections that follow a logic event, or move the logic's output events away from them; a d_cosim delay of 1 ns in place of 10 ps, a clock-to-output time nearer that of the logic's flops and trim-line buffers, gave no time reversal in the first 400 ns of the fast run, where the 10 ps delay gives eight.

The whole adc_ramp run was then made with the 1 ns delay (`signoff sim signoff/adc.toml adc_ramp`, schematic) in a separate working copy, with only the delay in scripts/gen_adc.py and the regenerated benches/adc_ramp_logic.inc changed:

| Run | Time reversals, 10 ps | Time reversals, 1 ns | code_faults, 1 ns | dnl_lsb, 1 ns |
|---|---|---|---|---|
| slow | 6 | 0 | 0 | 0.094 |
| fast | 60 | 0 | 0 | 0.000 |
| fast sample 1 | 51 | 0 | 0 | 0.111 |

Fix: the d_cosim model of benches/adc_ramp_logic.inc now has delay=1n (scripts/gen_adc.py). The same commit merged the trim units (doc/notes/adc-ramp-memory.md), so the twelve adc_ramp runs of the next sign-off run used both changes; their time reversal count is given in the results of the README.

The search deck of slice_cal and slice_hold (benches/slice_search.sp) kept the 10 ps delay, and meas/slice_search.py read its figures without looking for these messages: in the sign-off run of commit 698a8d5, 14 time reversal and more "XSPICE time is behind vtime" messages stood in the logs of the fast and slow search runs, whose figures were taken. The search deck now has the 1 ns delay too, and meas/slice_search.py fails a run whose log holds either message (tests/test_slice_search.py). With both, the 192 ngspice runs of slice_cal at tt, slow and fast and slice_hold at tt, 16 samples each (`signoff sim`, schematic), log none of them and give the same figures as before: residual_offset at most 2.375, 2.025 and 1.225 mV, offset_drift at most 3.15 mV.
