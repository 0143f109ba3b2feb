# azflash build, tests and sign-off
PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all test signoff clean

all: build/ctrl/azflash_ctrl.spice build/layout/azflash_slice.gds

include flow/ctrl.mk
include layout/layout.mk

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit $$?; done

clean:
	rm -rf build
