# Long records outside CI; each writes its doc/ page from one signoff sim run.
RECORD_CORES ?= 6
CROSSINGS := slow_high_supply,fast_low_supply,slow_devices_fast_passives,fast_devices_slow_passives
CROSSING_BENCHES := startup rf_port if_chain stability powerdown gain iip3 wake

.PHONY: crossings offset-100 iip3-mismatch extracted-vs-schematic

crossings: build
	$(PYTHON) scripts/sim_record.py --config records/crossings.toml --limits signoff/mixer.limits.toml \
	  --limits signoff/mixer.toml --out build/records/crossings --record crossings --title "Crossings of the operating ranges" \
	  --text "Each block's shortest bench at the corners that cross the specification's ranges: slow and fast \
	process at the other end of the supply, and the passives against the transistors (records/crossings.toml)." \
	  -- $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(RECORD_CORES)

offset-100: build
	$(PYTHON) scripts/sim_record.py --config signoff/mixer.toml --limits signoff/mixer.limits.toml \
	  --out build/records/offset-100 --record offset-100 --title "Offset over 100 mismatch samples" \
	  --text "The offset bench at the typical corner with 100 mismatch samples in place of the 30 of CI." \
	  -- offset --corner tt --samples 100 -j $(RECORD_CORES)

iip3-mismatch: build
	$(PYTHON) scripts/sim_record.py --config signoff/mixer.toml --limits signoff/mixer.limits.toml \
	  --limits signoff/mixer.toml --out build/records/iip3-mismatch --record iip3-mismatch --title "IIP3 at slow over mismatch" \
	  --text "The IIP3 bench at the slow corner with 8 fixed-seed mismatch samples, against the specification's \
	-2 dBm and the -1 dBm of the project's iip3_margin row." \
	  -- iip3 --corner slow --samples 8 -j $(RECORD_CORES)

extracted-vs-schematic: build
	$(PYTHON) scripts/sim_record.py --config signoff/mixer.toml --limits signoff/mixer.limits.toml \
	  --out build/records/extracted-vs-schematic --record extracted-vs-schematic --compare-schematic \
	  --title "Extracted core against its schematic" \
	  --text "The signal-path benches at each corner, once with the mixer core's schematic and once with its \
	extracted netlist (capacitance only); every other block is its schematic in both runs." \
	  -- gain iip3 noise rf_port --corner tt,slow,fast --samples 0 -j $(RECORD_CORES)

# MODEL RECORDS
# Each record runs the model with the parameters of one model bench run at tt on the extracted core. The bench is
# run again only when its parameter file is missing, or by make model-parameters.
MODEL_RECORDS := build/records/model
MODEL_PARAMETERS := $(MODEL_RECORDS)/bench/spec/model/tt/model.plusargs
MODEL_RECORD = $(PYTHON) scripts/model_records.py $(1) --parameters $(MODEL_PARAMETERS) --out $(MODEL_RECORDS)

.PHONY: model-parameters model-records model-band model-linearity model-calibration model-wake model-plots

model-parameters: build
	rm -f $(MODEL_PARAMETERS)
	$(MAKE) $(MODEL_PARAMETERS)

$(MODEL_PARAMETERS):
	signoff sim signoff/mixer.toml model --corner tt --out $(MODEL_RECORDS)/bench

model-records: model-parameters
	$(MAKE) -k model-band model-linearity model-calibration model-wake model-plots

model-band: $(MODEL_PARAMETERS)
	$(call MODEL_RECORD,band)

model-linearity: $(MODEL_PARAMETERS)
	$(call MODEL_RECORD,linearity)

model-calibration: $(MODEL_PARAMETERS)
	$(call MODEL_RECORD,calibration)

model-wake: $(MODEL_PARAMETERS)
	$(call MODEL_RECORD,wake)

$(MODEL_RECORDS)/band.csv: $(MODEL_PARAMETERS)
	$(call MODEL_RECORD,band)

$(MODEL_RECORDS)/linearity.csv: $(MODEL_PARAMETERS)
	$(call MODEL_RECORD,linearity)

# PLOTS
model-plots: doc/model_gain_band.png doc/model_two_tone.png

doc/model_gain_band.png: $(MODEL_RECORDS)/band.csv scripts/model_plots.py
	$(PYTHON) scripts/model_plots.py band $< $@

doc/model_two_tone.png: $(MODEL_RECORDS)/linearity.csv scripts/model_plots.py
	$(PYTHON) scripts/model_plots.py two_tone $< $@

# I/Q MACRO
.PHONY: iq-iip3 iq-image

iq-iip3: build
	$(PYTHON) scripts/sim_record.py --config records/iq.toml --limits records/iq.toml \
	  --out build/records/iq-iip3 --record iq-iip3 --title "IIP3 of the I/Q macro at slow" \
	  --text "The two-tone bench of the single macro run on the I/Q macro at the slow corner, both channels, against \
	the -2 dBm of the specification's iip3 row." \
	  -- iq_iip3 --corner slow -j 2

iq-image: build
	$(PYTHON) scripts/sim_record.py --config records/iq.toml --limits records/iq.toml --limits signoff/mixer_iq.toml \
	  --out build/records/iq-image --record iq-image --title "Image rejection of the I/Q macro, measured directly" \
	  --text "The iq bench run with its tone at 915 MHz and again at the image, 895 MHz. The direct figure is read in \
	the sideband that the receiver keeps; image_rejection_db is the figure from the gain and phase errors of the \
	915 MHz run." \
	  -- iq_image --corner tt,slow,fast -j 3
