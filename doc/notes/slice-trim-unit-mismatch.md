# Residual offset missed with the merged trim units

Once each trim bit became one instance with m and mult (doc/notes/adc-ramp-memory.md), the sign-off run of that commit (`signoff run -j 8 signoff/adc.toml` on a clean clone, schematic) missed residual_offset at tt: sample 2 ended at code 39 with 3.025 mV left and sample 11 at code 31 with 2.525 mV, against 2.5 mV. Slow and fast held (at most 1.925 and 1.275 mV). The merged bits are not the cause: 256 samples of benches/unit_merge.sp give the same current sigma for 32 separate units and for one merged instance (3.50 and 3.51 uA). Fewer draws per slice give other draws, and these draws found the gaps at the 31 to 32 and 39 to 40 steps that the second review of the plan predicted (S2 in doc/design_review.rst).

Cause: the load units run at about 0.45 uA each (an estimate, not a simulated figure: the tail's eight units at the reference's 10 uA a unit, 40 uA a side over about 89 conducting units), near weak inversion, so a unit's current spreads by its threshold sigma over n Ut, and a step that exchanges 8 or 32 units carries an error of the same order as the 1.6 mV step.

Three unit shapes were run against slice_cal (16 samples a corner) and slice_decide at slow, with the loads, the trim units and the half-step unit changed together:

| Unit (um) | Area | residual_offset_mv, tt / slow / fast | decision_ns, slow -40 C |
|---|---|---|---|
| 0.42/0.15 (before) | 1 | 3.025 / 1.925 / 1.275 | 1.14 |
| 0.84/0.30 | 4 | 1.825 / 1.825 / 0.725 | 4.25 |
| 0.42/0.30 | 2 | 1.575 / not run / not run | 4.58 |
| 0.60/0.21 | 2 | 2.375 / 2.025 / 1.225 | 2.30 |

The larger units load outp and outn, and the preamplifier then does not settle from the bench's 21 mV lead to 1 mV overdrive in the half cycle before the latch edge at slow, -40 C. 0.6/0.21 is the only one of the three that meets both rows. Its margin on residual_offset at tt is 0.125 mV, and the MSB gap remains with it: slice_msb_step at tt over 16 samples (`make review-s2`) puts the 31 to 32 step at 0.125 to 3.975 mV, sigma 1.10 mV, against 1.32 mV with the 0.42/0.15 unit. The gap stood in signoff/pending as trim_msb_redundancy until the redundant seventh bit closed it (doc/notes/slice-trim-redundant-bit.md), and that row was then removed. At the same Vsg of 0.9 V the 0.6/0.21 unit carries 50.4 uA where the 0.42/0.15 unit carries 124.3 uA (`make review-units`), so the loads sit at a larger Vsg and the preamplifier's outputs about 0.1 V lower (`make review-r1`). More current in the preamplifier would buy back speed for larger units within the 2.5 mA supply row; it was not tried.

Fix: every load and trim unit is 0.6/0.21 um. With it, at tt (schematic, `signoff sim`): offset_drift 3.15 mV over 16 samples, adc_ramp with 0 code faults, DNL 0.1024 LSB and 1.519 mA, slice_trim steps 1.45 to 1.63 mV over a range of -49.1 to +47.1 mV. The planted latch tail fault (tests/faults/latch_tail.patch) now gives 4.03 ns at slow, -40 C, so decision_time catches it and it is entered in signoff/adc.toml.
