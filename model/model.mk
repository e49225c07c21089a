# long records of the converter model, each leaving its printed figures in doc/review
# PARAMS_DIR holds tt.txt, slow.txt and fast.txt, the model's parameter files at those corners
PARAMS_DIR ?= model/params
MODEL_CORNERS ?= tt slow fast
MODEL_BUILD := build/model
MODEL_OUT := doc/review
MODEL_SINE = $(PYTHON) model/run.py --bench model/tb/adc_model_sine_tb.sv --timeout 900
PLOT_PYTHON ?= $(PYTHON)

# odd, so coprime with the record, and near 3 MHz at 100 MS/s
LONG_SAMPLES := 65536
LONG_CYCLES := 1967

.PHONY: model-histogram model-spectrum model-residual model-plots

# every corner runs even after one fails, and the target fails at the end
model-histogram:
	mkdir -p $(MODEL_OUT)
	( status=0; for corner in $(MODEL_CORNERS); do \
	    echo "model-histogram $$corner: the model with $(PARAMS_DIR)/$$corner.txt, $(LONG_SAMPLES) samples of $(LONG_CYCLES) cycles"; \
	    grep '^#' $(PARAMS_DIR)/$$corner.txt; \
	    $(MODEL_SINE) --build $(MODEL_BUILD)/histogram +params=$(PARAMS_DIR)/$$corner.txt \
	      +samples=$(LONG_SAMPLES) +cycles=$(LONG_CYCLES) +record=$(MODEL_BUILD)/histogram/$$corner.txt \
	    && $(PYTHON) model/scripts/model_histogram.py --samples $(LONG_SAMPLES) $(MODEL_BUILD)/histogram/$$corner.txt \
	    || { echo "model-histogram $$corner failed"; status=1; }; \
	  done; exit $$status ) 2>&1 | tee $(MODEL_OUT)/$@.txt

model-spectrum:
	mkdir -p $(MODEL_OUT)
	( status=0; for corner in $(MODEL_CORNERS); do \
	    echo "model-spectrum $$corner: the model with $(PARAMS_DIR)/$$corner.txt, $(LONG_SAMPLES) samples of $(LONG_CYCLES) cycles"; \
	    grep '^#' $(PARAMS_DIR)/$$corner.txt; \
	    $(MODEL_SINE) --build $(MODEL_BUILD)/spectrum +params=$(PARAMS_DIR)/$$corner.txt \
	      +samples=$(LONG_SAMPLES) +cycles=$(LONG_CYCLES) +record=$(MODEL_BUILD)/spectrum/$$corner.txt \
	    && $(PYTHON) meas/sndr.py --samples $(LONG_SAMPLES) --spur $(MODEL_BUILD)/spectrum/$$corner.txt \
	    || { echo "model-spectrum $$corner failed"; status=1; }; \
	  done; exit $$status ) 2>&1 | tee $(MODEL_OUT)/$@.txt

# 1,000 converters a corner with the unit spread derived from the trim step record
model-residual:
	mkdir -p $(MODEL_OUT)
	( for corner in $(MODEL_CORNERS); do echo "model-residual $$corner: the model with $(PARAMS_DIR)/$$corner.txt"; \
	    grep '^#' $(PARAMS_DIR)/$$corner.txt; done; \
	  $(PYTHON) model/scripts/model_unit_sigma.py && \
	  $(PYTHON) model/scripts/model_residual.py --params-dir $(PARAMS_DIR) --corners $(MODEL_CORNERS) \
	    --converters 1000 --build $(MODEL_BUILD)/residual --jobs 2 ) 2>&1 | tee $(MODEL_OUT)/$@.txt

# PLOT_PYTHON needs matplotlib; both plots read the records that the two targets left in build
model-plots:
	mkdir -p doc/plots
	$(PLOT_PYTHON) model/scripts/plot_model_spectrum.py $(MODEL_BUILD)/spectrum/tt.txt doc/plots/model_spectrum.png
	$(PLOT_PYTHON) model/scripts/plot_model_residual.py doc/plots/model_residual.png \
	  $(foreach corner,$(MODEL_CORNERS),$(corner)=$(MODEL_BUILD)/residual/residual_$(corner).txt)
