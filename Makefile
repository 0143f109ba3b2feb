# azflash build, tests and sign-off
PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all wiring test signoff raw crossings clean

# The product: the controller's netlist and the drawn slice and core
all: build/ctrl/azflash_ctrl.spice build/layout/azflash_slice.gds build/layout/azflash_core.gds

# What the benches take from the product: the core's wiring outside its slices, from
# its extraction. It is kept out of all, so that a layout whose core no longer connects
# still builds and LVS names the fault, not this step.
wiring: build/wiring/core_wiring.inc

include flow/ctrl.mk
include layout/layout.mk

test: all
	$(PYTHON) -m pytest -q tests

signoff: all wiring
	@for config in $(CONFIGS); do signoff run $$config || exit $$?; done

# Raw thresholds with auto-zero off, for the datasheet. Kept out of CI, since its
# 24 runs of 6 to 8 minutes take about 2.6 CPU-hours.
raw: all wiring
	signoff sim signoff/azflash.toml raw --corner tt,ss_cold,ff_hot --samples 8 -j 2 --out build/signoff/raw

# Corners and crossings document, kept out of CI. The headroom bench probes devices by
# their schematic names, so it runs on the schematic slice only. About 37 CPU-minutes.
CROSS := signoff sim corners/crossings.toml
ALL_CORNERS := tt,ss_cold,ff_hot,ss_hv_cold,ff_lv_hot,ss_lv_hot,ss_bcs,ff_wcs
CROSSINGS := ss_hv_cold,ff_lv_hot,ss_lv_hot,ss_bcs,ff_wcs
crossings: all wiring
	$(CROSS) noise --corner $(ALL_CORNERS) -j 3 --out build/runs/noise
	$(CROSS) noise --corner tt,ss_cold,ff_hot --schematic -j 3 --out build/runs/noise_sch
	$(CROSS) headroom --corner $(ALL_CORNERS) --schematic -j 3 --out build/runs/headroom_sch
	$(CROSS) thresholds --corner $(ALL_CORNERS) --samples 0 -j 3 --out build/runs/thr
	$(CROSS) thresholds --corner $(CROSSINGS) --samples 0 --schematic -j 3 --out build/runs/thr_cross_sch
	$(CROSS) thresholds_normal --corner ss_cold --samples 0 --out build/runs/far_nom
	$(CROSS) thresholds_normal --corner ss_cold --samples 2 -j 2 --out build/runs/far_mc
	$(CROSS) thresholds --corner ss_cold --samples 2 -j 2 --out build/runs/thr_sscold_mc
	$(CROSS) thresholds --corner ss_lv_hot,ff_lv_hot --samples 4 -j 3 --out build/runs/thr_hot_mc

# Input kickback from a held source at 0 V, in the window and at vdd, with 1 kOhm alone
# and with a 5 pF filter capacitor at vin, then the codes 2 mV from a threshold with the
# capacitor. Kept out of CI, since its 30 runs take about 75 CPU-minutes.
.PHONY: kickback
kickback: all
	signoff sim signoff/azflash.toml kickback --corner tt,ss_cold,ff_hot --at level=0,0.6,vdd --at cfilter=0,5p -j 2 --out build/runs/kickback
	signoff sim signoff/azflash.toml kickback --corner tt,ss_cold,ff_hot --at level=0.578,0.598,0.602,0.622 --at cfilter=5p -j 2 --out build/runs/kickback_codes

# The converter's own seven thresholds on the drawn core, each from a 0.5 mV staircase,
# beside the threshold rig's without mismatch, for the corners document. Kept out of CI,
# since its 21 staircases take about an hour of ngspice's CPU time.
.PHONY: staircase
staircase: all wiring
	signoff sim signoff/core.toml staircase --corner tt,ss_cold,ff_hot --at number=1,2,3,4,5,6,7 -j 3 --out build/runs/staircase
	signoff sim signoff/azflash.toml thresholds --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/runs/staircase_rig
	$(PYTHON) tools/staircase_gap.py build/runs/staircase/spec/staircase build/runs/staircase_rig/spec/thresholds

clean:
	rm -rf build

# Datasheet tables and plots from the folders of a whole sign-off run
RUNS ?= build/signoff
.PHONY: datasheet
datasheet:
	$(PYTHON) tools/datasheet_rows.py --config signoff/azflash.toml --values $(RUNS)/azflash/spec/values.csv --run "$(RUN)" -o doc/datasheet_rows.rst --readme README.md
	$(PYTHON) tools/datasheet_rows.py --config signoff/slice.toml --values $(RUNS)/slice/spec/values.csv --run "$(RUN)" -o doc/slice_rows.rst --readme README.md
	$(PYTHON) tools/datasheet_rows.py --config signoff/core.toml --values $(RUNS)/core/spec/values.csv --run "$(RUN)" -o doc/core_rows.rst --readme README.md
	$(PYTHON) tools/threshold_plot.py $(RUNS)/azflash --bench thresholds --corners tt,ss_cold,ff_hot --limit 4 --png doc/threshold_error.png
	$(PYTHON) tools/threshold_plot.py $(RUNS)/azflash --bench thresholds_normal --beside thresholds --corners tt,ss_cold,ff_hot
	$(PYTHON) tools/transfer_plot.py $(RUNS)/azflash/spec/ramp/tt/ramp.dat --vdd 1.2 --lead 37.5e-9 --png doc/transfer.png
	$(PYTHON) tools/plot_linearity.py $(RUNS)/azflash/spec/model/*/command.log -o doc/model_linearity.png
