# azflash_ctrl: synthesis onto the IHP SG13G2 standard cells and the SPICE view
# included by the main Makefile; paths are relative to the repository root

CTRL_SAVED_GOAL := $(.DEFAULT_GOAL)

CTRL_BUILD  ?= build/ctrl
CTRL_RTL    := rtl/azflash_ctrl.sv
CTRL_CELLS  ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CTRL_PYTHON ?= python3

# one yosys run writes both netlists
$(CTRL_BUILD)/azflash_ctrl.v $(CTRL_BUILD)/azflash_ctrl.json &: $(CTRL_RTL) flow/synth.tcl
	@mkdir -p $(CTRL_BUILD)
	TMPDIR=/tmp CTRL_OUT=$(CTRL_BUILD) yosys -q -l $(CTRL_BUILD)/synth.log -c flow/synth.tcl

$(CTRL_BUILD)/azflash_ctrl.spice: $(CTRL_BUILD)/azflash_ctrl.json tools/ctrl_to_spice.py
	$(CTRL_PYTHON) tools/ctrl_to_spice.py $< --cells $(CTRL_CELLS) --timing -o $@

.PHONY: ctrl-count ctrl-test
ctrl-count: $(CTRL_BUILD)/azflash_ctrl.json
	@$(CTRL_PYTHON) tools/ctrl_to_spice.py $< --cells $(CTRL_CELLS) --timing --count

ctrl-test:
	$(CTRL_PYTHON) -m pytest -q tests/test_ctrl.py

.DEFAULT_GOAL := $(CTRL_SAVED_GOAL)
