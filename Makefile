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

# Raw thresholds with auto-zero off, for the datasheet; about 3 CPU-hours, outside CI
raw: all
	signoff sim signoff/azflash.toml raw --corner tt,ss_cold,ff_hot --samples 8 -j 2 --out build/signoff/raw

clean:
	rm -rf build
