# Datasheet plots, drawn from the wake and noise runs at tt that make leaves in build/typical.
# They are redrawn every time, because a checkout can leave the committed plots newer than the runs.
PLOT_RUN := $(TYPICAL)/spec

.PHONY: plots doc/wake_tt.png doc/noise_tt.png

plots: doc/wake_tt.png doc/noise_tt.png
	@echo "plots: drawn from the wake and noise runs at tt in $(PLOT_RUN) (extracted core)"

doc/wake_tt.png: $(PLOT_RUN)/wake/tt/wake.txt scripts/plot_wake.py
	$(PYTHON) scripts/plot_wake.py $< $@ \
	  --title "Wake-up at tt: pd falls at 0.2 us, RF tone from ready (extracted core)"

doc/noise_tt.png: $(PLOT_RUN)/noise/tt/command.log scripts/plot_noise.py
	$(PYTHON) scripts/plot_noise.py $< $@ \
	  --title "Noise contributions at tt (estimate from .noise, extracted core)"

$(PLOT_RUN)/wake/tt/wake.txt $(PLOT_RUN)/noise/tt/command.log:
	@echo "plots: $@ is missing; run make first, which runs the wake and noise benches at tt"; exit 1
