# azflash_slice layout: Magic in batch, then the markers Magic leaves out
# included by the main Makefile; paths are relative to the repository root

LAYOUT_SAVED_GOAL := $(.DEFAULT_GOAL)

LAYOUT_BUILD  ?= build/layout
LAYOUT_PYTHON ?= python3
MAGIC_RC      ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

$(LAYOUT_BUILD)/azflash_slice.gds: layout/azflash_slice.tcl tools/gds_fix.py
	@mkdir -p $(LAYOUT_BUILD)
	SLICE_GDS=$@ magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/azflash_slice.tcl \
		</dev/null >$(LAYOUT_BUILD)/azflash_slice.log 2>&1
	@grep "^azflash_slice:" $(LAYOUT_BUILD)/azflash_slice.log
	$(LAYOUT_PYTHON) tools/gds_fix.py $@

# The core reads the slice's fixed GDS as it is and draws the ladder and bias around it
$(LAYOUT_BUILD)/azflash_core.gds: layout/azflash_core.tcl layout/azflash_ladder.tcl layout/azflash_bias.tcl \
		$(LAYOUT_BUILD)/azflash_slice.gds tools/gds_fix.py
	CORE_GDS=$@ magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/azflash_core.tcl \
		</dev/null >$(LAYOUT_BUILD)/azflash_core.log 2>&1
	@grep "^azflash_core:" $(LAYOUT_BUILD)/azflash_core.log
	$(LAYOUT_PYTHON) tools/gds_fix.py $@

$(LAYOUT_BUILD)/azflash_core.lef: $(LAYOUT_BUILD)/azflash_core.gds

# Flat extractions of the slice and the core, capacitance only, and from them the core's
# wiring outside its slices, which the threshold rig, the slice bench and the noise bench
# include (tools/core_wiring.py). Magic writes its .ext files where it runs.
WIRING_BUILD ?= build/wiring

$(WIRING_BUILD)/%.spice: $(LAYOUT_BUILD)/%.gds tools/extract_flat.tcl
	@mkdir -p $(WIRING_BUILD)
	cd $(WIRING_BUILD) && GDS=$(abspath $<) CELL=$* OUT=$*.spice \
		magic -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath tools/extract_flat.tcl) \
		</dev/null >$*.log 2>&1 || { tail -3 $*.log; exit 1; }

$(WIRING_BUILD)/core_wiring.inc: $(WIRING_BUILD)/azflash_core.spice $(WIRING_BUILD)/azflash_slice.spice \
		tools/core_wiring.py tools/net_caps.py
	$(LAYOUT_PYTHON) tools/core_wiring.py --core $(WIRING_BUILD)/azflash_core.spice \
		--core-cell flat_azflash_core --slice $(WIRING_BUILD)/azflash_slice.spice \
		--slice-cell flat_azflash_slice -o $@

.PHONY: slice-layout slice-png core-layout core-png
core-layout: $(LAYOUT_BUILD)/azflash_core.gds

core-png: $(LAYOUT_BUILD)/azflash_core.gds tools/layout_png.py
	$(LAYOUT_PYTHON) tools/layout_png.py $< doc/core_layout.png --width 960 --height 330

slice-layout: $(LAYOUT_BUILD)/azflash_slice.gds

slice-png: $(LAYOUT_BUILD)/azflash_slice.gds tools/layout_png.py
	$(LAYOUT_PYTHON) tools/layout_png.py $< doc/slice_layout.png

.DEFAULT_GOAL := $(LAYOUT_SAVED_GOAL)
