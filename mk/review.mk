# runs behind the design review findings, each leaving its printed figures in doc/review
REVIEW_OUT := doc/review
REVIEW_SIM = $(SIGNOFF) sim $(REVIEW)
RECORD = 2>&1 | tee -a $(REVIEW_OUT)/$@.txt
CORNERS_ALL := tt slow fast slow_hot fast_hot_low slow_lowres fast_highres
CROSSINGS := slow fast_hot_low slow_lowres fast_highres

.PHONY: review review-r1 review-r2 review-r3 review-r4 review-r5 review-r6 review-r7 review-r8 review-r11 review-r13 review-s2 review-s3 review-units \
	review-r16 review-r17 review-r22 review-crossings review-cal128

review: review-r1 review-r2 review-r3 review-r4 review-r5 review-r6 review-r7 review-r8 review-r11 review-r13 review-s2 review-s3 review-units \
	review-r16 review-r17 review-r22 review-crossings review-cal128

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

review-r4: | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	$(REVIEW_SIM) bias_op --schematic --corner tt $(RECORD)
	$(REVIEW_SIM) bias_op --schematic --corner fast $(RECORD)
	$(REVIEW_SIM) bias_op --schematic --corner slow --at temp=-40,125 $(RECORD)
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

# the decision with the converter's own reference and clock buffer, at the slow corner and its crossing
review-r17: | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	$(SIGNOFF) sim $(CONFIG) slice_decide --corner slow --at temp=-40,125 $(RECORD)
	$(SIGNOFF) sim $(CONFIG) slice_decide --corner slow_lowres --at temp=-40,125 $(RECORD)

# the routed logic with the activity of its own calibration and conversion, after a fresh flow
review-r22: flow | $(REVIEW_OUT)
	: > $(REVIEW_OUT)/$@.txt
	logic/flow/power.sh $(RECORD)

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
