MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: build/layout/mixer_core.gds

# MIXER CORE
# Magic exits with 0 after an error in the script, so the old GDS is removed first and the log is read.
build/layout/mixer_core.gds: layout/mixer_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< > mixer_core.log 2>&1
	@if grep -q '^Error' $(@D)/mixer_core.log || [ ! -s $@ ]; then \
	  grep '^Error' $(@D)/mixer_core.log; echo "layout: Magic did not write $@"; exit 1; fi

# PICTURE
layout-png: doc/mixer_core_layout.png

doc/mixer_core_layout.png: build/layout/mixer_core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@ --width 1200
