# azflash build, tests and sign-off
PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all test signoff raw clean

all: build/ctrl/azflash_ctrl.spice build/layout/azflash_slice.gds

include flow/ctrl.mk
include layout/layout.mk

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit $$?; done

# Raw thresholds with auto-zero off, for the datasheet. Kept out of CI, since its
# 24 runs of 6 to 8 minutes take about 2.6 CPU-hours.
raw: all
	signoff sim signoff/azflash.toml raw --corner tt,ss_cold,ff_hot --samples 8 -j 2 --out build/signoff/raw

clean:
	rm -rf build

# Datasheet tables and plots from the folders of a whole sign-off run
RUNS ?= build/signoff
.PHONY: datasheet
datasheet:
	$(PYTHON) tools/datasheet_rows.py --config signoff/azflash.toml --values $(RUNS)/azflash/spec/values.csv --run "$(RUN)" -o doc/datasheet_rows.rst --readme README.md
	$(PYTHON) tools/datasheet_rows.py --config signoff/slice.toml --values $(RUNS)/slice/spec/values.csv --run "$(RUN)" -o doc/slice_rows.rst --readme README.md
	$(PYTHON) tools/threshold_plot.py $(RUNS)/azflash --bench thresholds --corners tt,ss_cold,ff_hot --limit 4 --png doc/threshold_error.png
	$(PYTHON) tools/threshold_plot.py $(RUNS)/azflash --bench thresholds_normal --beside thresholds --corners tt,ss_cold,ff_hot
	$(PYTHON) tools/transfer_plot.py $(RUNS)/azflash/spec/ramp/tt/ramp.dat --vdd 1.2 --lead 37.5e-9 --png doc/transfer.png
	$(PYTHON) tools/plot_linearity.py $(RUNS)/azflash/spec/model/*/command.log -o doc/model_linearity.png
