# Datasheet plots, drawn from the last signoff run of signoff/mixer.toml in build/signoff/mixer.
RUN := build/signoff/mixer/spec

.PHONY: plots

plots: doc/wake_tt.png doc/noise_tt.png

doc/wake_tt.png: scripts/plot_wake.py
	$(PYTHON) scripts/plot_wake.py $(RUN)/wake/tt/wake.txt $@ \
	  --title "Wake-up at tt: pd falls at 0.2 us, RF tone from ready (extracted core)"

doc/noise_tt.png: scripts/plot_noise.py
	$(PYTHON) scripts/plot_noise.py $(RUN)/noise/tt/command.log $@ \
	  --title "Noise contributions at tt (estimate from .noise, extracted core)"
