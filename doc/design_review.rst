Design review findings
======================

The plan of the converter was reviewed before design by readers who had only the specification and the plan, and again later by reading the plan against the specification. Each finding below gives the failing case, its severity, the fix or the reason for none, and the run that covers it. The runs are make targets (``make review-r1`` and so on) whose printed figures are kept in ``doc/review/``. A figure is from the schematic with estimated wire loads unless its row names the extracted slice or the model.

Severity is *blocking* where a row of the specification fails without the fix, *margin* where a row passes with less margin than budgeted, and *minor* otherwise. The reviews after the first and second builds grade their findings *serious*, *high*, *medium* or *low*.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - pfet_01v8 loads at L = 0.5 um need about 1.5 V of Vsg at ss, 1.62 V, -40 C, which leaves the lvt pair in triode on every tap.
     - blocking
     - Loads and trim units from one pfet_01v8 unit at short L (0.15 um at first, now 0.6/0.21 um, doc/notes/slice-trim-unit-mismatch.md), gain about 1.25. The pair was widened to 24/0.5 um because 8/0.5 left the tail at 0.11 V on the lowest tap at slow.
     - ``review-r1`` (slice_op on the schematic slice, fed by the bias block and the clock buffer through benches/slice_fixture.inc). On the lowest tap at slow, -40 C the tail keeps 58.7 mV of Vds - Vdsat, so the 50 mV aim is met at slow. The pair keeps at least 394.6 mV on the lowest tap and 241.6 mV on the highest, and the loads at least 497 mV (slow, 125 C). The gain is 1.29 at tt and 1.25 to 1.40 at slow. At the slow_lowres crossing the reference gives more current, and the tail keeps only 32.9 mV on the lowest tap (slice_op in ``review-crossings``, same schematic), so the aim is missed there and listed in signoff/pending as tail_margin. The decision at that crossing meets its row (R17).
   * - R2
     - A transmission gate of 1.8 V devices is nearly off across the window at ss, 1.62 V, -40 C.
     - blocking
     - nfet_03v3_nvt 2/0.5 um pass devices, with the negative input behind matched devices.
     - ``review-r2`` (switch_res). The vin path, two devices in series, measures at most 2.7, 2.7, 3.1, 4.8 and 1.5 kOhm at tt, slow, fast, slow_hot and fast_cold. The settling run of a 12.5 mV vin step has not been made.
   * - R3, R12
     - A 6-bit binary trim at a gain of 3 needs units beyond the model's length bins and picofarads on the preamplifier outputs.
     - blocking
     - Every weight is a count of one load unit (0.42/0.15 um at first, now 0.6/0.21 um), each bit behind a switch of 0.84/0.15 um per unit. The trim now has seven bits of 32, 16, 8, 8, 4, 2 and 1 units, 72 values from 0 to 71 (R18).
     - ``review-r3`` (slice_trim on the schematic slice with nominal devices, the bias block and the clock buffer, every value from 0 to 71 with the pattern that fills the bits from bit 6 down). The trim is monotonic at every corner. It moves the threshold from +39.9 to -41.3 mV at tt, +35.3 to -36.3 mV at slow and +47.3 to -49.1 mV at fast, in steps of 1.075 to 1.275, 0.925 to 1.125 and 1.25 to 1.525 mV. The 31 to 32 step, which exchanges bit 6 for the bits below it, is 1.075, 0.975 and 1.325 mV. The range at slow meets the plan's aim of at least +-35 mV with 0.3 mV to spare, and the steps at fast exceed its aim of 1.1 mV, which is listed in signoff/pending as trim_step. The model bench's range on the extracted slice (+41.6 to -33.3 mV at slow, datasheet) predates the flat extraction and the redrawn latch clock tracks (R25, R26), and the drawn slice's range has not been run since. The planted 7.95-step offset is in ``review-r13``. The largest trim exchange settles to within 0.1 uV before the next decision at slow (trim_settle in ``review-crossings``, schematic).
   * - R4
     - The Vgs/R reference with pfet_01v8 needs about 1.9 V at ss, -40 C.
     - blocking
     - nfet_01v8_lvt and pfet_01v8_lvt in the reference.
     - ``review-r4`` (bias_op on the schematic, bias_start on the drawn reference). The smallest Vds - Vdsat is 456 mV at tt, 171 mV at fast and 185 mV at slow, -40 C, where the supply headroom is 0.23 V. nbias is 20.0 uA at tt, 18.6 uA at fast, and 20.0 and 14.8 uA at slow, -40 C and 125 C. bias_start at slow on the drawn reference reads 0.099 us on the 0.1 us VDD ramp and 0.078 us on the 20 us ramp.
   * - R5
     - q moves 0.2 to 0.3 ns after the rising edge at ff, 1.98 V, 125 C, so sampling on that edge races the clock tree.
     - margin
     - The logic samples q on the falling edge of CLK. The flow constrains q from 0.2 ns to 3 ns after the rising edge.
     - ``review-r5`` (clk_to_q on the schematic slice with the pmos-input latch, the bias block and the clock buffer, from the latch clock's rising edge). q moves 0.49 to 0.52 ns after the edge at fast with 50 mV of overdrive (0.60 to 0.63 ns with 1 mV), and 0.77 to 0.81 ns at slow with 1 mV, inside the 0.2 to 3 ns window of the flow. On the drawn slice q moves at most 2.22 ns after the latch clock edge with 1 mV, 2.65 ns after the clock pin's, at slow, 125 C (``review-r17``), also inside the window.
   * - R6
     - Measured from the 90 % crossing, the start-up time on a 20 us ramp is negative.
     - blocking
     - startup_us is the last entry into the band after the crossing, 0 when inside from the crossing on, and a start from full supply with the loop held at zero current is added.
     - ``review-r6``, the tests of meas/startup.py (already in band, overshoot and settle, never starting, late crossing, missing and garbled input).
   * - R7
     - Codes taken on the taps during the last search cycles are marked valid after cal falls.
     - blocking
     - cal_done rises four cycles after cal falls, and code is held at 0 until then.
     - ``review-r7`` (logic bench): code checked against the model on every cycle with cal_done high, the first included. adc_ramp counts code faults from cal_done.
   * - R8
     - A hold bench with a +-4 mV window voids a passing slice whose offset moves by more.
     - blocking
     - Coarse +-10 mV and fine +-1 mV threshold search.
     - ``review-r8``, slice_hold at tt with a 6 mV shift planted in the 125 C analyses only. The bench reads -0.225 mV at 27 C and 5.675 mV at 125 C, an offset_drift of 5.9 mV, so the row would fail as it should. Without the plant the same slice reads 0.25 mV (slice_hold in ``review-r11``).
   * - R9
     - d_cosim restarts the logic at every analysis, so a search could overwrite the codes held from 27 C.
     - blocking
     - Codes loaded through trim_load, with no search. In ngspice 45 a co-simulated design cannot run a second analysis at all, so every step is its own ngspice run, and the bench checks the held code in each.
     - ``review-r7`` (the trim_load case of the logic bench) and slice_hold, which prints the codes of all three temperatures.
   * - R10, R14
     - The -0.5 dBFS sine overdrives the sagged window, which leaves about 1 dB of SNDR margin.
     - margin
     - Budget from 24.0 dB with full scale at the sources, the window stated at the pins in the datasheet.
     - The model bench (``signoff sim signoff/adc.toml model`` at tt, slow and fast, parameters from the extracted slice and the ladder's schematic): 24.49, 24.70 and 23.94 dB, against the plan's ideal quantiser on the sagged ladder (24.4, 24.7 and 24.0 dB); the residuals after the model's own calibration cost under 0.1 dB. The sign-off figures are in the README.
   * - R11
     - Sixteen whole-converter transients may put CI at 40 to 60 minutes.
     - margin
     - Staircase threshold search, ramp limited to the span of the transitions, few saved vectors.
     - ``review-r11`` with each group of units one instance (m and mult) and the 0.6/0.21 um unit: one adc_ramp run at tt takes 548 s of CPU with other review runs sharing the machine, and one slice_hold run 53.6 s over its six ngspice runs. Before the units were merged an adc_ramp run took 1681 s of analysis, 6.5 minutes of reading and 4.9 GB, and the whole CI took 7336 s (doc/notes/adc-ramp-memory.md). In the CI run of commit 7a079e7 on a clean clone the twelve adc_ramp runs took 455 to 785 s of CPU each, eight jobs at a time, and the whole CI 1603 s (27 minutes) on 8 cores, with the power-up review run sharing the machine for most of it, against the 30 minute aim. The power-up run has run in CI since, as the row powerup_function: in the CI run of commit 386c7d3 it took 1409 s of CPU, started about 13 minutes in, after the adc_ramp runs, and set the whole CI at 2257 s (38 minutes). With the drawn slice, the model and the agreement runs, the CI run of 4ca1e0d took 6914 s (115 minutes): twelve adc_ramp runs of 1394 to 2094 s of CPU, three agreement runs of 965 to 1107 s, three model runs of 426 to 489 s and the power-up run of 1282 s (its staircase now in 2.5 mV steps, doc/notes/ci-time-powerup-tail.md), with a review run of 16 slice_hold samples sharing the machine for part of it. The 30 minute aim is missed by far; the two hour bound holds with little margin.
   * - R13
     - A sign-only search leaves up to a full step.
     - margin
     - A half-step unit on outp. As first built it was always on and moved every threshold alike, so the search absorbed it. It is now off while cal is high and on in conversion.
     - slice_cal at tt, 16 samples, with the 0.42/0.15 um unit of that time: residual 0.03 to 1.03 mV after the change, against -0.48 to +2.23 mV (signed) before it. ``review-r13`` with the 0.6/0.21 um unit: slice_cal at fast, 16 samples, 0.025 to 1.225 mV, and at tt with 12.1 mV (7.95 steps of 1.525 mV) planted in series with the positive input, code 23 in place of the unplanted 31 (slice_hold in ``review-r11``) and 0.425 mV left.
   * - R15
     - The drift the trim does not carry is about 11 %, not 8 %.
     - minor
     - The split is reported in the datasheet ("Trim temperature law") from slice_hold runs with one planted shift at a time on nominal devices; the stretch row stays printed as missed.
     - ``review-trim-split`` (schematic, tt): with the 27 C code held, a pair threshold share keeps 87 % of itself cancelled at -40 C and 120 % at 125 C, so 13 % and 20 % of it turn into drift, because the pair's Id/gm moves -11 % and +17 % in moderate inversion under the Vgs/R current. Load and latch threshold shares, referred through the preamplifier's gain of 1.21 to 1.36, leave 17 % and 22 to 25 %; a 5 % pair width share is carried whole. With the kit's sigmas the uncarried parts add to a drift sigma of 0.96 and 1.21 mV and a span sigma of 2.18 mV (latch share 1.9 mV), a median largest-of-16 of 2.46 mV drift and 4.41 mV span, against 2.45 and 4.25 mV over 16 schematic samples and 2.8 and 5.15 mV in sign-off on the extracted slice. offset_drift (5 mV) holds; the 2 mV stretch cannot be met by this trim.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - S1
     - With vin at 0 V during calibration, an off native vin switch conducts from the tap into the positive input.
     - blocking
     - The vin path is a T-switch, two native devices in series with their midpoint tied to the tap while cal is high. The leakage then flows through the midpoint device, not through the positive input. slice_cal and adc_ramp calibrate with vin at 0 V.
     - slice_op at fast: 0.16 uV between vin at 0 V and vin on the tap. The leakage into vin, 10 to 60 uA a slice, loads the ladder during calibration; adc_ramp measures its effect.
   * - S2
     - Going from code 31 to 32 exchanges the whole switched width in both banks, so that step carries about 2.5 mV of random error, and an offset inside the gap stays untrimmed.
     - blocking for a few percent of slices
     - A redundant seventh bit of weight 8, built with R18. Each bank carries 32, 16, 8, 8, 4, 2 and 1 units, so after each of the first three decisions the bits still to come exceed its weight by 7 units and recover the error of its exchange (doc/notes/slice-trim-redundant-bit.md).
     - ``review-s2`` (slice_msb_step at tt on the schematic slice with the bias block and the clock buffer, nominal and 16 samples). Under mismatch the step across bit 6 runs from -1.475 to 3.125 mV (sigma 1.08 mV), across bit 5 from -0.575 to 3.275 mV (sigma 0.96 mV) and across bit 4 from -0.175 to 2.475 mV (sigma 0.67 mV), against 0.825 to 1.425 mV (sigma 0.18 mV) for the one-unit step. The largest error of an exchange, 2.55 mV, lies well inside the 7 units below it. On nominal devices the three steps are 1.175, 1.125 and 0.975 mV and the one-unit step 0.975 mV. residual_offset is met at every corner, 0.975 mV at worst in the last sign-off run on the extracted slice (README). Before the seventh bit, the 31 to 32 step ran from -0.78 to +3.53 mV with the 0.42/0.15 um unit, and slice_cal missed residual_offset at tt (3.025 mV), and from 0.125 to 3.975 mV with the 0.6/0.21 um unit (doc/notes/slice-trim-unit-mismatch.md).
   * - S3
     - Calibration can finish before the bias current settles after power-up.
     - margin
     - rst_n must stay low for at least 1 us after VDD reaches 90 % of its level, about ten times the measured start-up of the reference (R21). The datasheet states this, and the project's row powerup_function checks it in sign-off.
     - ``review-s3`` (adc_vdd_ramp at tt on the drawn slice, bias reference and clock buffer with the ladder's schematic, the bench of the row powerup_function). VDD ramps in 1 us and rst_n is released 1 us after VDD reaches 90 %, mid-cycle at 1.905 us. The converter calibrates in 0.285 us after release and converts the staircase of 2.5 mV steps with 0 code faults at 1.686 mA, in 886 s of CPU. Its DNL of 0.125 LSB is read at the staircase's resolution of 0.2 LSB and is not a row. Every slice ends on pattern 1000011 (value 35), where adc_ramp's own calibration at tt ends on 1010000 (value 40, review/convergence_start.txt), a difference of the kind R23 describes. The last sign-off run read 0 code faults on this row, and bias_start at most 0.099 us on the drawn reference at every corner (README).
   * - S4
     - The start-up figure passes a reference that never starts, since the band is centred on the final value.
     - blocking
     - The band is centred on the conducting current from a separate operating point, which must exceed 10 uA. The time is the last entry into the band, and a run that ends outside it fails.
     - The tests of meas/startup.py include a reference at leakage. With the start-up device removed the bench reads 1000 us at tt and slow. At fast the reference starts on leakage alone.

Review after the first build
----------------------------

The build that met every transistor row on the schematic was read against the specification once more. The findings below were worked through with the project's own runs. Figures are from the schematic unless they say extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R16
     - With vin at 0 V during calibration, the vin-side native of every T-switch conducts from the tap through the midpoint into vin. The middle taps sag by 24 mV at slow and 108 mV at fast, so each slice is trimmed up to 8.7 LSB below the common mode at which it converts.
     - blocking
     - The midpoint is pulled to VDD by a pfet_01v8 0.84/0.15 um gated by calb while cal is high, in place of the native device to the tap (doc/notes/calibration-ladder-load.md). The leak now comes from the supply, and the vin pin sources it.
     - ``review-r16`` (adc_op, the whole top's operating point): at tt, slow, fast and the four crossings every tap stays within 0.07 uV of its conversion value, with vin at 0 V and at VDD. The vin pin sources 0.62, 0.24 and 1.08 mA at tt, slow and fast with vin at 0 V, and under 1 uA with vin at VDD or in conversion (datasheet). A full-window vin step at a falling edge (vin_step, slow, highest tap) is within 0.23 mV at the next rising edge.
   * - R17
     - slice_decide, slice_noise, slice_op and clk_to_q fed nbias from a behavioural current, which ignored the resistor corner.
     - serious
     - Every slice bench now includes benches/slice_fixture.inc, which feeds nbias from the bias block and the latch clock through the clock buffer, loaded with the clock inputs of the other fourteen latches. The crossing of slow transistors with low resistors and capacitors is the project's row decision_time_crossing, on the lowest and highest taps, in signoff/adc.toml on make extract's merged netlist of the drawn slice (it ran on signoff's own flat extraction in signoff/slice.toml until the cost work; the locked decision row runs on both, and in the CI run of commit e47da12 they read within 0.5 ps of each other).
     - ``review-r17`` (slice_decide through signoff/adc.toml, lowest tap unless named, against 3 ns). On the drawn slice, bias reference and clock buffer the decision takes 1.72 and 2.22 ns at slow, -40 C and 125 C, and at slow_lowres 1.69 and 2.07 ns on the lowest tap and 1.68 and 2.05 ns on the highest. On the schematic it takes 0.81 and 1.07 ns at slow, and 0.80 and 1.00 ns on both taps at slow_lowres. The last sign-off run read 2.17 ns at slow, 125 C, before the flat extraction and the redrawn latch clock tracks (README). The first nmos-input latch took 2.04 ns on the schematic and 4.23 ns drawn, so the latch was redesigned with a pmos lvt input pair (doc/notes/slice-latch-drawn-speed.md).
   * - R18
     - The 7-bit trim does not fit the 6-bit logic and the co-simulation ports.
     - high
     - Seven bits a bank with weights 32, 16, 8, 8, 4, 2, 1, a 7-bit search from the reset pattern 1000000, range flags at 0000000 and 1111111, and co-simulation ports of CHANNELS bits, one a bit position (logic/README.md, doc/notes/slice-trim-redundant-bit.md).
     - ``review-r7`` (logic-check): 0 failures at both widths, including the wrapper bench that walks a one and a zero through every trim bit; 164 failures with the planted polarity fault. ``review-s2`` (schematic, tt, 16 samples): the steps across the first three decisions run from -1.475 to 3.125 mV (bit 6), -0.575 to 3.275 mV (bit 5) and -0.175 to 2.475 mV (bit 4), all within the 7 units of redundancy below them. slice_cal over 16 samples: at most 0.825, 0.875 and 1.025 mV at tt, slow and fast. ``review-cal128`` (slice_cal at tt, 128 other samples): at most 1.325 mV, signed residual sigma 0.53 mV.
   * - R19
     - A ladder segment with half its units fails sndr only near the ladder ends.
     - medium
     - The planted fault halves the bottom segment (tests/faults/ladder_segment.patch), a [[fault]] against sndr in signoff/adc.toml.
     - The model bench on a copy with the patch applied (``signoff sim signoff/adc.toml model``): 21.78 dB at slow and 21.12 dB at fast, against 24.70 and 23.94 dB without it, so sndr fails at both; the bottom segment reads twice the resistance of the others and tap 1 moves up by about 10 mV. CI runs the fault at every corner (README).
   * - R20
     - A flat extraction of the drawn slice brings back one model copy per drawn device.
     - serious
     - scripts/merge_units.py merges each group of identical parallel units of Magic's extraction into one instance with m and mult (``make extract``, tests in tests/test_merge_units.py).
     - The merged slice has 92 instances against 465 in Magic's flat extraction, and keeps all of its capacitors (1419 fF, 99.6 % of the 1424 fF in signoff's own extraction); signoff's lvs and pex pass on it. Every bench of signoff/adc.toml simulates it (the ladder stays a schematic). One adc_ramp run at tt on it (``signoff sim signoff/adc.toml adc_ramp --corner tt``, with the machine oversubscribed about twice) took 1792 s of CPU and at most 1.09 GB of memory, against 789 s and 0.94 GB on the schematic slice. The CI times are in the README.
   * - R21
     - The CI time budget was low.
     - low
     - slice_trim left the sign-off configuration, the power-up wait is 1 us (ten times the measured start-up), the long runs start first, and the CPU-time lines of every deck are one included file.
     - The wall time of the last CI run is given in the README.
   * - R22
     - The logic's power was taken at the flow's default activity.
     - margin
     - report_power on the routed logic with its parasitics and the activity of the power testbench (calibration, then 512 conversions), and a clock gate (sky130_fd_sc_hd__dlclkp_1) that stops the 181 search registers after cal_done.
     - ``review-r22``: in conversion 0.30, 0.26 and 0.36 mA at tt, slow and fast (0.54, 0.41 and 0.69 mW), 1.06 mA at tt before the gate; with the analog 1.68 mA at tt the sum is 1.98 mA against 2.5 mA. During the 0.285 us of calibration the logic draws 1.27 mA at tt. The flow still meets setup and hold with the gate (README).

Review after the second build
-----------------------------

The second build was reviewed in turn: the drawn slice, bias reference and clock buffer, the converter simulated from their extractions, the model, its agreement bench and the trim's temperature split. The review read the netlists, layout scripts, extracted netlists, benches, measurement code and records, and ran single slices and whole converters at tt with tighter integration. The plan revised after it was then read once more, which gave R33 to R37. Figures are from the extracted slice with the ladder's schematic unless they say schematic or model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R23
     - adc_ramp, adc_vdd_ramp and the agreement bench ran ``tran 2.5n`` with no step bound, so ngspice could take steps of 2.5 ns. One slice at tt with code 64, decided in 0.25 mV steps about its threshold, gave mixed decisions from -4.5 to +4 mV with that setting and one clean crossing with a 50 ps bound. With three more slices on the clock the band was about +-2.3 mV. In the converter a 100 ps bound moved six of the fifteen transitions by one ramp step (DNL 0.1024 against 0.1111 LSB). The runs printed no codes, so integration error and a calibration ending on the neighbouring code could not be told apart, and the band is close to the agreement's limit of about 2.8 mV.
     - serious
     - The converter benches print the trim patterns they hold (benches/adc_trim_print.inc). Convergence is judged at fixed codes loaded through trim_load, and each converter bench takes the cheapest integration setting whose transitions agree with a tighter reference (R33). The setting and its reason stand beside the bench's tran line.
     - ``review-convergence`` (review/converter.toml, meas/convergence.py, the extracted slice, bias and clock with the ladder's schematic): the converter at the codes of its own calibration (``review-convergence-start``, review/convergence_start.txt), every transition read in 0.25 mV steps across its window. On the slice of commit c793916, five settings at tt and slow (doc/review/review-convergence-settings.txt): no bound, 100 ps, 100 ps with bypass and 150 ps with bypass all within 0.25 mV of the reference on all fifteen transitions. On the current slice at tt, slow and fast (doc/review/review-convergence.txt): no bound reproduces the reference's decisions bit for bit, and 150 ps with bypass stays within 0.25 mV. The lone slice (slice_stair, tt) wanders over about +-4 mV with no bound and reads the reference's own decisions with 150 ps and bypass. adc_ramp, adc_vdd_ramp and the agreement bench now take 150 ps with bypass, at about a fifth more iterations than no bound (doc/notes/converter-integration-setting.md). The reference itself dithers over one or two 0.25 mV steps on up to twelve windows, a history effect of the circuit, so a transition is read from the count of 0 decisions in its window.
   * - R24
     - The last sign-off run took 6914 s of CI's 7200 s, with a review run sharing the machine. The spec runs alone hold about 23,300 s of CPU, 14,854 s of it in the twelve adc_ramp runs. One adc_ramp run at tt spent 888 of its 1253 s loading devices, and a quarter of its time points were rejected. A machine with fewer cores, or one more bench, would put CI past its limit, and no submission could land.
     - serious
     - The cost of a whole-converter run is cut without moving its figures. The simulated slice drops its dummies and zero capacitors and moves couplings under 0.1 fF to ground on both nets, except those of the latch clocks and outputs into the latch and preamplifier. The integration setting comes from R23's record, the stimuli lose needless breakpoints and the staircase spans only the transitions. The search, model and power-up runs are shortened and the longest runs start first. The aim is 30 minutes of CI on 8 cores.
     - doc/review/review-cost.txt (``review-cost``): one adc_ramp run at tt takes 643 s of CPU with three other runs on the machine and 557 s with the machine nearly free (commit e84605c), within the aim of 600 s, against 1253 s alone before; side by side under equal load 1645 s against 1781 s, 123,000 iterations against 109,000 (the step bound of R23) at 9.0 against 11.5 ms of device load an iteration (the pruned netlist, doc/review/review-prune-ramp.txt). The staircase spans 0.805 to 0.990 V and the power-up run converts forty 5 mV steps. In the CI run of commit e47da12 the twelve adc_ramp runs took 652 to 985 s of CPU each, slice_cal 28 to 75 s, slice_hold 78 to 92 s and the model 111 to 142 s, and CI took 3068 s on 8 cores, against 6914 s before. The agreement then read its windows about the model's thresholds in three converter runs at once in place of a coarse staircase and two serial fine runs, the model bench ran its decided values and mismatch draws four at a time, and the crossing decision row moved to the merged slice in signoff/adc.toml (a run of signoff's flat extraction costs about nine of it). A 250 ps and a 300 ps bound with bypass were tried on the lone slice and wander (doc/review/review-convergence.txt), so the converter benches keep 150 ps. In the CI run of commit e84605c the adc_ramp runs took 571 to 879 s of CPU each and CI took 2399 s on 8 cores, within the 45 minute bound and above the 30 minute aim (README), and the CI time is listed in signoff/pending (ci_time) while it is above the aim.
   * - R25
     - layout/extract.tcl extracted the slice with the kit's device cells as subcells and wrote it with ``ext2spice hierarchy off``, which gave some devices their own terminal's area and others the whole node's total again. outn carried 10.44 um2 of n diffusion against 6.96 um2 on outp (6.96 um2 on both in signoff's flat extraction), and the latch tail, sp, s6p and s5p carried 40 to 140 % too much. The slice from this netlist decided about 1 mV away from the flat one. Every converter figure marked extracted came from it, and signoff's check of an extracted netlist cannot see it.
     - serious
     - extract.tcl flattens the slice before extracting, as signoff does, and every net of the schematic is labelled in the layout. The merge keeps the per-net junction totals (doc/notes/extract-junction-areas.md).
     - ``review-r25`` (make extract's netlists against signoff's flat extraction, net by net): the merged netlist matches signoff's extraction on every net, within 0.0004 um2 on vdd. outp and outn carry 6.96 um2 of n diffusion each, and dn and dp, on and op, and each bank node and its complement carry equal areas. outp carries 0.174 um2 more p diffusion than outn, which is the half-step unit's drain. The simulated netlist drops 77 dummies (``review-prune``), so only vdd and vss carry less there. At tt, 27 C and trim value 36 the slice decided at 816.12 mV from the subcell extraction and at 815.07 mV from the flat one (doc/review/review-r26-history.txt).
   * - R26
     - clkb coupled 0.954 fF into op and 0.628 fF into on, and clk 0.184 against 0.132 fF, because on and op ran on separate tracks at different distances from clkb. The drawn slice then decided 3.75 mV above the schematic at tt, a systematic offset in every slice that the trim takes out of its range.
     - high
     - layout/slice.tcl draws clkb on the track between on and op, and the buffer inverters next to the regeneration pair (doc/notes/slice-latch-clock-coupling.md). ``make couplings`` prints the couplings of both clocks into both sides of the latch.
     - ``review-r26`` (make extract's netlist, then slice_decide at tt, 27 C, trim value 36, lowest tap, no mismatch, drawn and schematic): clkb couples 0.859 and 0.816 fF into on and op and 1.905 and 1.923 fF into dn and dp, and clk 0.129 and 0.130 fF into on and op. The largest difference is 0.042 fF, within the 0.05 fF aim, and the pruned netlist gives the same (``review-prune``). The drawn slice decides at 810.58 mV against 811.32 mV on the schematic, 0.74 mV below it, where it decided 3.75 mV above it before the redraw (doc/review/review-r26-history.txt).
   * - R27
     - meas/agreement.py put each transition at the midpoint of the 1.25 mV ramp step at which the code changed, so every difference was a whole number of steps, and divided by the nominal 12.5 mV LSB, while the converter's LSB is 11.2 to 11.4 mV. A true difference of 2.4 mV (0.21 LSB) read 0.10, and one of 3.7 mV (0.33 LSB) read 0.20 and passed. The sign-off figure of 0.1 bounds the true error below 2.5 mV, so its verdict stands, but the bench could pass 0.33 LSB.
     - high
     - The agreement bench locates each transition of the transistors and the model in 0.25 mV steps about it, divides by the ladder's own LSB (R34), and prints the figure with its resolution (transition_resolution_lsb).
     - tests/test_agreement.py passes known shifts of 2.4 and 3.7 mV through the bench's own steps and reads 0.21 and 0.33 LSB within the resolution. In the CI run of commit e84605c (extracted slice, bias and clock with the ladder's schematic): 0.0110, 0.0109 and 0.0111 LSB at tt, slow and fast, each equal to its resolution of 0.011 LSB (datasheet, "Agreement with the transistors"). Comparators dither over one or two fine steps, so a transition is read from the count of 0 decisions in its window. Each window reaches 1.25 mV to either side of the model's threshold, a window whose ends do not hold 0 and 1 is read again within half an LSB, and a transition beyond that fails the run.
   * - R28
     - Halving the bottom ladder segment moves and narrows the window, and the -0.5 dBFS sine, which already overdrives the sagged window, clips harder (an ideal quantiser goes from 24.40 to 21.50 dB). A mid-ladder segment at double resistance gives 0.92 LSB of DNL and leaves SNDR at 24.09 dB, so sndr does not guard the ladder's linearity.
     - medium
     - None to the fault, which still fails sndr (R19). The DNL row, at most 0.5 LSB on the whole converter under mismatch, guards the ladder's linearity, and the datasheet is to say so.
     - No run beyond the fault, which CI runs at every corner and which the last sign-off run caught at 21.12 to 21.78 dB (README). The mid-ladder figures are the ideal quantiser's, and no run of the project holds a mid-ladder fault. The datasheet does not yet say which row guards the ladder's linearity.
   * - R29
     - The datasheet describes supply_ma as the average over calibration and the ramp, while meas/adc_ramp.py averages from cal_done. The row judges the analog supply only, and the 1.98 mA with the logic is a sum in the README. The 2.95 mA given for calibration leaves out the current from VDD into the vin pin while vin is below the window (0.62 mA at tt, 1.08 mA at fast).
     - medium
     - The datasheet's text follows the code, the calibration current includes the vin pin, and the IP's total (analog plus routed logic at conversion activity) is given with the runs that make it.
     - The datasheet's supply section follows meas/adc_ramp.py: supply_ma from cal_done to the end (1.68 mA at tt), cal_supply_ma from reset release to cal_done with vin at 0 V, which holds the vin pin's current (2.25 mA at tt), and the IP's totals with the routed logic at conversion and calibration activity (``review-r22``): 1.98 mA in conversion and 3.52 mA during the 0.285 us of calibration at tt, from the sign-off run named in the README.
   * - R30
     - R1, R3, R4 and R5 quoted records of circuits before the redundant bit and the pmos-input latch (R3's steps fitted 63 steps, not the 72-value trim), and R17 cited a record that did not exist. S2 said the redundant bit was not built, and S3 gave a 5 us wait where the bench uses 1 us. doc/notes/slice-trim-unit-mismatch.md cited a pending row that was not there, and the missed offset_span_stretch row and the CI-time aim were not in signoff/pending. The planted missing MSB unit is in the complement bank, and its patch named the code bank.
     - medium
     - Every results column from a record of the current circuit, rerun where needed, every missed stretch row and aim in signoff/pending, and the fault patch names the bank it cuts.
     - ``review-r1``, ``review-r3``, ``review-r4``, ``review-r5``, ``review-r17``, ``review-s2`` and ``review-s3`` were rerun on the current circuit, and rows R1, R3 to R5, R17, R18, S2 and S3 quote their records. ``review-r4`` now prints the reference's summary figures, and ``review-r17`` runs the drawn slice and the schematic, on both taps at the crossing. signoff/pending lists offset_span_stretch, tail_margin, ci_time and the ladder and core items not built yet, and doc/notes/slice-trim-unit-mismatch.md says what became of trim_msb_redundancy. tests/faults/slice_msb_unit.patch names the complement bank (xbankn).
   * - R31
     - benches/slice_search.sp, behind residual_offset and offset_drift, fed nbias and the clock without the fixture's load of the other fourteen slices, and the converter left q1 to q15 without the logic's input load. The clock edge at slow moved from 27.1 to 20.7 ps, which changed no figure.
     - low
     - benches/slice_search.sp includes benches/slice_fixture.inc. Each q of the converter carries 5 fF for a flop's input and its wire, in benches/adc_ramp_logic.inc and adc_load_logic.inc, typed out by scripts/gen_adc.py.
     - Both are in the benches. No run compares the search's residual at tt with and without the fixture; the next sign-off run's residual_offset and offset_drift rows carry the fixture.
   * - R32
     - In conversion the single native from each tap to inp has its gate at 0 V, and with vin near 0 V it conducts. With vin at 0 V after calibration the vin pin draws 0.30 mA out of the ladder at tt and the middle tap sags by 47 mV, so the reference pins carry the disturbance.
     - medium
     - The tap side is a T-switch like the vin side, with two natives in series gated by cal and their midpoint (tmid) pulled to VDD by a pfet_01v8 0.84/0.15 um while cal is low. The negative input carries the same devices in their calibration states, and both are drawn in the slice's input switch rows (doc/notes/calibration-ladder-load.md).
     - ``review-r32`` (adc_op over vin at tt, slow, fast and the crossings slow_lowres, fast_hot_low and fast_highres, and adc_vin_return at tt): every tap within 0.09 mV of its in-window value in conversion with vin at 0 V, 0.8 V, 1.0 V and VDD and in calibration with vin at 0 V and VDD, every case within the 2 mV aim. With vin at 0 V in conversion the vin pin sources 0.44, 0.18 and 0.72 mA from VDD at tt, slow and fast (datasheet). After calibration, vin held at 0 V and then stepped to the middle of code 3 and of code 12 gives the step's code from the first edge after each step, with no code fault, before and after the fix; the taps sagged by up to 47.0 mV while vin was at 0 V before it and stay within 0.001 mV after it.
   * - R33
     - A criterion of one ramp step accepts a shift of up to 2.5 mV a transition (0.22 LSB), the size of R23's band and close to the agreement's limit, and the benches' ``tran 2.5n`` passes it against both a ten times tighter reltol and a 100 ps bound. "Four times tighter" was not defined.
     - high
     - Convergence is judged at fixed codes with the transitions located in 0.25 mV steps at tt, slow and fast, against a reference tighter in every option at once (step bound 50 ps, reltol 2.5e-4 and trtol 1.75, four times tighter than the defaults), and a setting is accepted within 0.5 mV of it. R23's single slice is rerun with the chosen setting and must read one clean crossing.
     - ``review-convergence``, as in R23. Every setting tried stays within 0.25 mV of the reference at fixed codes, against the 0.5 mV criterion. On the lone slice the reference dithers over one 0.25 mV step at its crossing (00000000000000000001011111...), and the benches' setting reads exactly that, where no bound wanders over about +-4 mV. A 100 ps bound alone reads 000...0111...1 there. The search bench keeps its own bound at 100 ps, which holds the codes of a 50 ps bound and their residuals within one 0.05 mV step over four samples at tt (review-convergence-settings.txt).
   * - R34
     - The agreement loads trim values 4 to 67, which pull the outer thresholds inward. At slow the end transitions are 856.8 and 951.5 mV, an LSB of 6.76 mV against the taps' 11.46 mV, so an LSB taken between the end transitions reads a true 2.4 mV as 0.36 LSB and fails falsely.
     - high
     - The LSB is the ladder's own, (tap15 - tap1)/14, from the same run's operating point (ladder_lsb in meas/agreement.py).
     - tests/test_agreement.py takes the LSB from the end taps and, with the transitions pulled inward to about 6.8 mV apart and the taps 11.4 mV apart, reads the known shifts of 2.4 and 3.7 mV as 0.21 and 0.33 LSB. On the converter the ladder's LSB is 11.36, 11.46 and 11.25 mV at tt, slow and fast, as in R27.
   * - R35
     - The drawn slice is 25.62 um wide. Two slices 25.6 um apart break nwell.2a and hvi.5 along the whole edge in Magic's full DRC (wells 0.6 um apart against 1.27 um), still do at 26.3 um and are clean at 26.9 um. Eighteen ladder pitches then take about 484 um.
     - high
     - The pitch is set once from a DRC run of three abutted slices, with a wider pitch or merged edge wells, and the ladder strip and the core are sized from it.
     - ``review-pitch`` (scripts/pitch_review.py, doc/review/review-pitch.txt): three abutted slices fail nwell.2a in both tools up to 26.88 um and hvi.5 in Magic up to 26.3 um, and pass both from 26.89 um, where the wells of two trim switch devices that reach the slice's edges stand 1.27 um apart (doc/notes/slice-pitch-wells.md). The pitch is 26.9 um in layout/floorplan.tcl, and the ladder strip is drawn at it (483.6 by 66.0 um), with the slice left as drawn. The core is not drawn, so its DRC is not run, and it is listed in signoff/pending as core_layout, core_lvs, core_extraction and core_lef.
   * - R36
     - tests/faults/ladder_segment.patch edits analog/ladder.sp only, and the model bench takes the ladder from signoff's netlist, which becomes the ladder's extraction once it is drawn. The fault would then leave sndr unmoved.
     - high
     - The patch also removes the units in the ladder's layout script, and the fault builds the layout before its run, as the latch tail fault does.
     - The ladder is drawn (layout/ladder.tcl) and signoff/adc.toml simulates it from its extraction. The patch removes the four units from the layout script too and the fault builds ``make -s layout``. On a patched copy the model bench at tt (``signoff sim signoff/adc.toml model --corner tt``) reads a ladder of 1062.2 ohm against 999.7 ohm and sndr 21.41 dB against 24.33 dB unpatched, so the row fails. The fault's run at every corner is left to the next CI run.
   * - R37
     - doc/notes/top-port-limit.md puts ngspice 45's limit at about 98 subcircuit ports. A test subcircuit of 127 ports was joined whole. A port was lost only where its node had the name of a .param (vdd, which signoff defines) and stood at position 100 or later on the instance line, so a core planned around the count can still lose its supply.
     - medium
     - The core's ports are ordered with vdd and vss first, and the core is signed off in its own configuration with its own merged extraction. signoff/adc.toml keeps the leaf blocks, since a listed parent would hide the slice's layout from the single-slice rows, and takes its top-level wire loads from the core's extraction less what each slice's extraction holds. The note is corrected once a port test deck confirms the rule.
     - The port test decks (``make review-r37``, doc/review/review-r37.txt) confirm the rule in ngspice's default mode and with ngbehavior=hsa. A port whose node is named after a .param and stands at position 100 or later is joined to a new node named in braces, such as {vdd}. doc/notes/top-port-limit.md and the header of analog/adc.sp are corrected. The core's own configuration and sign-off run are not built, and are listed in signoff/pending as core_row and top_wire_loads.

Floorplan cases
---------------

The ladder strip and the core bring cases of their own, each checked by a run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Question
     - Design
     - Run
   * - F1
     - A linear gradient of sheet resistance along the strip changes every segment by a share of its position, so the DNL of segment k grows as g (k - 8.5) and the taps bow.
     - One segment a pitch, eight units stacked across the strip, a dummy segment at each end. INL is not a row.
     - ``review-ladder-gradient`` (the schematic ladder with its units lengthened by 1 % and 5 % from end to end, tt, slow and fast, doc/review/review-ladder-gradient.txt): at 1 % the worst DNL is 0.0040 LSB and the worst INL 0.017 LSB at every corner, and at 5 % 0.020 and 0.086 LSB. The head resistance of each unit does not scale with its length, so the DNL is about 0.85 of g (k - 8.5).
   * - F2
     - The port limit of R37 applies to any subcircuit of 100 ports or more, such as the core.
     - vdd and vss are the core's first ports.
     - ``review-r37`` (doc/review/review-r37.txt).
   * - F3
     - The taps must reach fifteen slices across the strip without a router, and a wire that loads or leaks onto a tap moves that slice's threshold.
     - Each tap leaves the ladder on metal3 straight above its slice's tap pin and runs down into the slice's tap and tapn tracks (layout/core.tcl).
     - signoff/core.toml (LVS of the core against analog/core.sp, and its row core_tap_error on make extract's netlist of the core at tt, slow and fast): the largest tap error is 3.8e-6, 1.0e-6 and 0.0047 LSB against the 0.05 LSB limit, and the tap wires add 1.5 to 1.9 fF each to the top level (``make wire-loads``, datasheet, "Macro").
