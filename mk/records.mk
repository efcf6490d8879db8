# Long records outside CI; each writes its doc/ page from one signoff sim run.
RECORD_CORES ?= 6
CROSSINGS := slow_high_supply,fast_low_supply,slow_devices_fast_passives,fast_devices_slow_passives
CROSSING_BENCHES := startup rf_port if_chain stability powerdown gain iip3 wake

.PHONY: crossings offset-100 extracted-vs-schematic

crossings: build
	$(PYTHON) scripts/sim_record.py --config records/crossings.toml --limits signoff/mixer.limits.toml \
	  --out build/records/crossings --record crossings --title "Crossings of the operating ranges" \
	  --text "Each block's shortest bench at the corners that cross the specification's ranges: slow and fast \
	process at the other end of the supply, and the passives against the transistors (records/crossings.toml)." \
	  -- $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(RECORD_CORES)

offset-100: build
	$(PYTHON) scripts/sim_record.py --config signoff/mixer.toml --limits signoff/mixer.limits.toml \
	  --out build/records/offset-100 --record offset-100 --title "Offset over 100 mismatch samples" \
	  --text "The offset bench at the typical corner with 100 mismatch samples in place of the 30 of CI." \
	  -- offset --corner tt --samples 100 -j $(RECORD_CORES)

extracted-vs-schematic: build
	$(PYTHON) scripts/sim_record.py --config signoff/mixer.toml --limits signoff/mixer.limits.toml \
	  --out build/records/extracted-vs-schematic --record extracted-vs-schematic --compare-schematic \
	  --title "Extracted core against its schematic" \
	  --text "The signal-path benches at each corner, once with the mixer core's schematic and once with its \
	extracted netlist (capacitance only); every other block is its schematic in both runs." \
	  -- gain iip3 noise rf_port --corner tt,slow,fast --samples 0 -j $(RECORD_CORES)
