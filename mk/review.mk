# runs behind the design review findings, each leaving its printed figures in doc/review
REVIEW_OUT := doc/review
REVIEW_SIM = $(SIGNOFF) sim $(REVIEW)
RECORD = 2>&1 | tee -a $(REVIEW_OUT)/$@.txt
CORNERS_ALL := tt slow fast slow_hot fast_hot_low slow_lowres fast_highres
CROSSINGS := slow fast_hot_low slow_lowres fast_highres

.PHONY: review review-r1 review-r2 review-r3 review-r4 review-r5 review-r6 review-r7 review-r8 review-r11 review-r13 review-s2 review-s3 review-units \
	review-r16 review-r17 review-r22 review-r25 review-r26 review-prune review-r32 review-crossings review-cal128 review-trim-split \
	review-convergence-start review-convergence review-cost review-r37 review-pitch review-ladder-gradient

review: review-r1 review-r2 review-r3 review-r4 review-r5 review-r6 review-r7 review-r8 review-r11 review-r13 review-s2 review-s3 review-units \
	review-r16 review-r17 review-r22 review-r25 review-r26 review-prune review-r32 review-crossings review-cal128 review-trim-split \
	review-r37 review-pitch review-ladder-gradient

$(REVIEW_OUT):
	mkdir -p $@

review-r1: | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	$(REVIEW_SIM) slice_op --corner tt $(RECORD)
	$(REVIEW_SIM) slice_op --corner slow --at temp=-40,125 $(RECORD)

review-r2: | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	for corner in tt slow fast slow_hot fast_cold; do $(REVIEW_SIM) switch_res --corner $$corner $(RECORD); done

review-r3: | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	for corner in tt slow fast; do $(REVIEW_SIM) slice_trim --corner $$corner $(RECORD); done

# signoff prints the first thirty figures of bias_op, so the summary lines are read from each run's log
R4_OUT ?= build/review-r4
R4_SUMMARY := margin_min_mv|nbias_ua|tail_ua|supply_ua|headroom_v

review-r4: | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	for corner in tt fast slow; do \
	  temps=""; if [ $$corner = slow ]; then temps="--at temp=-40,125"; fi; \
	  $(REVIEW_SIM) bias_op --schematic --corner $$corner $$temps --out $(R4_OUT) && \
	  for log in $(R4_OUT)/spec/bias_op/*/run.log; do \
	    echo "bias_op $$(basename $$(dirname $$log)): $$(grep -E '^($(R4_SUMMARY)) = ' $$log | paste -sd ' ')"; \
	  done || exit 1; \
	done $(RECORD)
	$(SIGNOFF) sim $(CONFIG) bias_start --corner slow $(RECORD)

review-r5: | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	$(REVIEW_SIM) clk_to_q --corner fast $(RECORD)
	$(REVIEW_SIM) clk_to_q --corner slow $(RECORD)

review-r6: | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	$(PYTHON) -m pytest -v tests/test_startup.py $(RECORD)

review-r7: logic | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	$(MAKE) -s logic-check $(RECORD)

# the 6 mV shift is planted in a copy of the project, in the 125 C analysis only
review-r8: | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	rm -rf build/review-r8 && mkdir -p build/review-r8
	git ls-files | tar -cf - -T - | tar -xf - -C build/review-r8
	cd build/review-r8 && patch -p1 < ../../tests/review/hold_shift_125.patch && $(MAKE) -s logic \
	  && $(SIGNOFF) sim $(CONFIG) slice_hold --corner tt --samples 0 2>&1 | tee -a ../../$(REVIEW_OUT)/$@.txt

review-r11: all | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	$(SIGNOFF) sim $(CONFIG) adc_ramp --corner tt --samples 0 $(RECORD)
	$(SIGNOFF) sim $(CONFIG) slice_hold --corner tt --samples 0 $(RECORD)

review-r13: logic | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	$(SIGNOFF) sim $(CONFIG) slice_cal --corner fast $(RECORD)
	rm -rf build/review-r13 && mkdir -p build/review-r13
	git ls-files | tar -cf - -T - | tar -xf - -C build/review-r13
	cd build/review-r13 && patch -p1 < ../../tests/review/planted_offset.patch && $(MAKE) -s logic \
	  && $(SIGNOFF) sim $(CONFIG) slice_cal --corner tt --samples 0 2>&1 | tee -a ../../$(REVIEW_OUT)/$@.txt

# power-up: VDD ramps in 1 us, rst_n leaves reset 1 us after VDD reaches 90 %, then calibrate and convert
review-s3: all | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	$(SIGNOFF) sim $(CONFIG) adc_vdd_ramp --corner tt --samples 0 $(RECORD)

# the trim steps across the first three decisions, where a bit exchanges every unit below it
review-s2: | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	$(REVIEW_SIM) slice_msb_step --corner tt $(RECORD)
	$(REVIEW_SIM) slice_msb_step --corner tt --samples 16 --seed 1 -j $(CORES) $(RECORD)

# a trim bit as one instance with m and mult against the same number of separate units
review-units: | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	for corner in tt slow fast; do $(REVIEW_SIM) unit_merge --corner $$corner $(RECORD); done
	$(REVIEW_SIM) unit_merge --corner tt --samples 16 --seed 1 $(RECORD)
	$(REVIEW_SIM) unit_merge --corner tt --samples 256 --seed 1001 $(RECORD)

# the whole top in calibration and in conversion at every corner and crossing, and the vin step
review-r16: | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	for corner in $(CORNERS_ALL); do $(REVIEW_SIM) adc_op --corner $$corner $(RECORD); done
	$(REVIEW_SIM) vin_step --corner slow $(RECORD)

# the decision with the converter's own reference and clock buffer at slow, and at its crossing with
# low passives on the lowest and highest taps, on the drawn slice and on the schematic
R17_DECIDE := $(SIGNOFF) sim $(CONFIG) slice_decide

review-r17: extract | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	for view in "" "--schematic"; do \
	  echo "\$$ $(R17_DECIDE) --corner slow --at temp=-40,125 $$view" && \
	  $(R17_DECIDE) --corner slow --at temp=-40,125 $$view && \
	  echo "\$$ $(R17_DECIDE) --corner slow_lowres --at temp=-40,125 --at tap_level=0.8125,0.9875 $$view" && \
	  $(R17_DECIDE) --corner slow_lowres --at temp=-40,125 --at tap_level=0.8125,0.9875 $$view || exit 1; \
	done $(RECORD)

# the routed logic with the activity of its own calibration and conversion, after a fresh flow
review-r22: flow | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	logic/flow/power.sh $(RECORD)

# junction totals of every net against signoff's flat extraction: the merge alone, then the simulated
# netlist, whose dummies leave only vdd and vss lighter
review-r25: extract | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	@echo '$$ $(SIGNOFF) extract $(SLICE_CONFIG) slice' $(RECORD)
	$(SIGNOFF) extract $(SLICE_CONFIG) slice $(RECORD)
	@echo '$$ $(PYTHON) scripts/merge_units.py build/layout/slice_magic.spice build/layout/slice_merged.spice' $(RECORD)
	$(PYTHON) scripts/merge_units.py build/layout/slice_magic.spice build/layout/slice_merged.spice $(RECORD)
	@echo '$$ $(PYTHON) scripts/net_report.py junctions build/layout/slice_merged.spice --against build/extracted/slice.spice' $(RECORD)
	$(PYTHON) scripts/net_report.py junctions build/layout/slice_merged.spice --against build/extracted/slice.spice $(RECORD)
	@echo '$$ $(PYTHON) scripts/net_report.py junctions build/layout/slice_own.spice --against build/extracted/slice.spice' $(RECORD)
	$(PYTHON) scripts/net_report.py junctions build/layout/slice_own.spice --against build/extracted/slice.spice $(RECORD)

# the latch clocks' couplings, and the threshold at trim value 36 (pattern 68) on the lowest tap at tt
# and 27 C, drawn and schematic
R26_DECIDE := $(SIGNOFF) sim $(CONFIG) slice_decide --corner tt --at pattern=68 --at temp=27

review-r26: extract | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	@echo '$$ $(PYTHON) scripts/net_report.py couplings build/layout/slice_own.spice' $(RECORD)
	$(PYTHON) scripts/net_report.py couplings build/layout/slice_own.spice $(RECORD)
	@echo '$$ $(R26_DECIDE)' $(RECORD)
	$(R26_DECIDE) $(RECORD)
	@echo '$$ $(R26_DECIDE) --schematic' $(RECORD)
	$(R26_DECIDE) --schematic $(RECORD)

# counts of make extract's netlist with every capacitor kept and pruned, per slice
review-prune: extract | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	@echo '$$ $(PYTHON) scripts/merge_units.py build/layout/slice_magic.spice build/layout/slice_merged.spice' $(RECORD)
	$(PYTHON) scripts/merge_units.py build/layout/slice_magic.spice build/layout/slice_merged.spice $(RECORD)
	@echo '$$ $(PYTHON) scripts/merge_units.py --prune build/layout/slice_magic.spice build/layout/slice_pruned.spice' $(RECORD)
	$(PYTHON) scripts/merge_units.py --prune build/layout/slice_magic.spice build/layout/slice_pruned.spice $(RECORD)
	@echo '$$ $(PYTHON) scripts/net_report.py couplings build/layout/slice_pruned.spice' $(RECORD)
	$(PYTHON) scripts/net_report.py couplings build/layout/slice_pruned.spice $(RECORD)

# the whole top over vin in conversion and in calibration, then vin's return into the window after
# calibration; signoff prints the figures only, so each case's taps and the codes come from the logs
R32_CORNERS := tt slow fast slow_lowres fast_hot_low fast_highres
R32_RUNS ?= build/review-r32

review-r32: logic | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	for corner in $(R32_CORNERS); do \
	  $(REVIEW_SIM) adc_op --corner $$corner --out $(R32_RUNS)/$$corner \
	  && grep -E '^(tap|case) ' $(R32_RUNS)/$$corner/spec/adc_op/$$corner/run.log || exit 1; \
	done $(RECORD)
	$(REVIEW_SIM) adc_vin_return --corner tt --out $(R32_RUNS)/vin_return $(RECORD)
	grep -E '^(codes from|step at|v\(adc_tap)' $(R32_RUNS)/vin_return/spec/adc_vin_return/tt/post.log $(RECORD)

# each block's shortest bench at the crossings, the slice on its lowest and highest taps
review-crossings: | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	for corner in $(CROSSINGS); do \
	  $(REVIEW_SIM) ladder_check --corner $$corner && \
	  $(REVIEW_SIM) bias_op --corner $$corner && \
	  $(SIGNOFF) sim $(CONFIG) bias_start --corner $$corner && \
	  $(REVIEW_SIM) clock_edge --corner $$corner && \
	  $(REVIEW_SIM) switch_res --corner $$corner && \
	  $(REVIEW_SIM) slice_op --corner $$corner && \
	  $(SIGNOFF) sim $(CONFIG) slice_decide --corner $$corner --at tap_level=0.8125,0.9875 && \
	  $(SIGNOFF) sim $(CONFIG) slice_noise --corner $$corner --at tap_level=0.8125,0.9875 && \
	  $(REVIEW_SIM) vin_step --corner $$corner || exit 1; \
	done $(RECORD)
	$(REVIEW_SIM) trim_settle --corner slow $(RECORD)

# the residual offset over many more mismatch samples than sign-off runs
review-cal128: logic | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	$(SIGNOFF) sim $(CONFIG) slice_cal --corner tt --samples 128 --seed 1001 -j $(CORES) $(RECORD)

# one planted shift a copy on nominal devices, trimmed at 27 C and held at -40 C and 125 C, and an unplanted
# copy, which also gives the pair's and the loads' Id/gm; then the kit's mismatch on the same schematic, and
# the script splits what the trim carries
# each copy builds its logic image from mk/logic.mk alone, because the copy holds tracked files only and
# the work tree's Makefile may include one that is not tracked yet
TRIM_SPLIT_CASES := base pair_vth load_vth latch_vth pair_width
TRIM_SPLIT_BUILD := build/trim-split2

review-trim-split: logic | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	for case in $(TRIM_SPLIT_CASES); do \
	  copy=$(TRIM_SPLIT_BUILD)-$$case; \
	  rm -rf $$copy && mkdir -p $$copy && git ls-files | tar -cf - -T - | tar -xf - -C $$copy || exit 1; \
	  ( cd $$copy && patch -p1 -s < $(CURDIR)/tests/review/trim_split_bench.patch \
	    && if [ $$case != base ]; then patch -p1 -s < $(CURDIR)/tests/review/trim_split_$$case.patch; fi \
	    && $(MAKE) -s -f mk/logic.mk logic && echo "case $$case" \
	    && $(SIGNOFF) sim $(CONFIG) slice_hold --corner tt --samples 0 --schematic ) || exit 1; \
	done $(RECORD)
	( cd $(TRIM_SPLIT_BUILD)-base && $(REVIEW_SIM) slice_op --corner tt --at temp=-40,27,125 ) $(RECORD)
	$(SIGNOFF) sim $(CONFIG) slice_hold --corner tt --samples 16 --schematic -j $(CORES) --out $(TRIM_SPLIT_BUILD)-samples $(RECORD)
	$(PYTHON) scripts/trim_split.py $(REVIEW_OUT)/$@.txt $(RECORD)

# convergence of the converter benches at fixed codes (setting 0 is the benches' former one, 3 the
# one they take, 4 the reference); the codes and the transitions about which the windows sit come from adc_ramp's
# calibration at each corner, written to review/convergence_start.txt by review-convergence-start
CONVERTER := review/converter.toml
CONVERGENCE_RUNS ?= build/review-convergence
CONVERGENCE_SETTINGS ?= 0,1,2,3,4

review-convergence-start: all
	: > review/convergence_start.txt.new
	for corner in tt slow fast; do \
	  $(SIGNOFF) sim $(CONFIG) adc_ramp --corner $$corner --samples 0 --out build/review-start/$$corner || exit 1; \
	  awk -v corner=$$corner '/^trim patterns held/ { sub(/.*: /, ""); print corner " patterns " $$0 } \
	    /^transitions \(mV\)/ { sub(/.*: /, ""); print corner " transitions " $$0 }' \
	    build/review-start/$$corner/spec/adc_ramp/$$corner/post.log >> review/convergence_start.txt.new; done
	mv review/convergence_start.txt.new review/convergence_start.txt

review-convergence: all | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	$(SIGNOFF) sim $(CONVERTER) converge --corner tt,slow,fast --at setting=$(CONVERGENCE_SETTINGS) -j 9 \
	  --out $(CONVERGENCE_RUNS)/converge $(RECORD)
	cat $(CONVERGENCE_RUNS)/converge/spec/converge/*/command.log $(RECORD)
	$(SIGNOFF) sim $(CONVERTER) slice_stair --corner tt --out $(CONVERGENCE_RUNS)/stair $(RECORD)
	grep -E '^(threshold_v|setting|Transient (timepoints|iterations) =)' \
	  $(CONVERGENCE_RUNS)/stair/spec/slice_stair/tt/run.log $(RECORD)

# one adc_ramp at tt before and after the cost work, side by side, with ngspice's run statistics; the
# earlier commit's deck gets the rusage line that the benches print now
COST_BEFORE ?= c793916
COST_RUNS ?= build/review-cost

review-cost: all | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	rm -rf $(COST_RUNS) && mkdir -p $(COST_RUNS)/before
	git archive $(COST_BEFORE) | tar -x -C $(COST_RUNS)/before
	sed -i 's/^rusage totalcputime/rusage all\nrusage totalcputime/' $(COST_RUNS)/before/benches/cpu_time.inc
	$(MAKE) -s -C $(COST_RUNS)/before all
	( cd $(COST_RUNS)/before && $(SIGNOFF) sim $(CONFIG) adc_ramp --corner tt --samples 0 --out ../before-run ) \
	  > $(COST_RUNS)/before.log 2>&1 & \
	$(SIGNOFF) sim $(CONFIG) adc_ramp --corner tt --samples 0 --out $(COST_RUNS)/after-run > $(COST_RUNS)/after.log 2>&1; \
	status=$$?; wait $$! && test $$status -eq 0
	for side in before after; do echo "== $$side"; tail -n 7 $(COST_RUNS)/$$side.log; \
	  grep -E '^(Transient (timepoints|iterations|load time|factor time|trunc time)|Accepted|Rejected|Circuit Equations|cpu_s)' \
	    $(COST_RUNS)/$$side-run/spec/adc_ramp/tt/run.log; done $(RECORD)

# subcircuit ports in plain ngspice without the kit, in its default mode and in the HSPICE compatibility
# mode of signoff's start-up file; each deck prints its count of joined ports and every outer node that
# is not at 1 V, and the expanded line of the inner resistor on the port given a named node
R37_RUNS ?= build/review-r37
NGSPICE ?= ngspice

review-r37: | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	rm -rf $(R37_RUNS)
	$(NGSPICE) --version | awk '/ngspice/ && !seen { print; seen = 1 }' $(RECORD)
	for mode in default hsa; do \
	  folder=$(R37_RUNS)/$$mode; \
	  cases=$$($(PYTHON) scripts/gen_port_limit.py --mode $$mode $$folder) || exit 1; \
	  for name in $$cases; do \
	    ( cd $$folder && $(NGSPICE) -b $$name.sp > $$name.log 2>&1 ); \
	    grep -q '^joined = ' $$folder/$$name.log || { tail -n 20 $$folder/$$name.log; exit 1; }; \
	    echo "mode $$mode, $$(grep -m 1 '^case ' $$folder/$$name.log)"; \
	    grep -E '^(joined|port) ' $$folder/$$name.log; \
	    sed -n -E 's/^ *[0-9]+ : (r\.xwide\.r[0-9]+ [^n][^ ]* .*)/expanded \1/p' $$folder/$$name.log; \
	  done; \
	done $(RECORD)

# three slices side by side at each pitch, in Magic's full rules and the kit's KLayout deck; the run
# fails unless the pitch in layout/floorplan.tcl is clean
PITCHES := 25.62 26.0 26.3 26.6 26.85 26.88 26.89 26.9 27.0

review-pitch: build/layout/slice.gds layout/pitch.tcl | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	@echo '$$ $(PYTHON) scripts/pitch_review.py $(PITCHES)' $(RECORD)
	$(PYTHON) scripts/pitch_review.py $(PITCHES) $(RECORD)

# the schematic ladder with a linear gradient of its units' length along the strip, 1 % and 5 % from
# end to end; one corner a run, since the ladder has no supply and signoff refuses a deck that
# ignores the vdd of several corners
review-ladder-gradient: | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	for corner in tt slow fast; do \
	  $(REVIEW_SIM) ladder_gradient --corner $$corner --at gradient=0.01,0.05 || exit 1; done $(RECORD)
