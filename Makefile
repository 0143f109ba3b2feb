# azflash build, tests and sign-off
PYTHON ?= python3
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(SIGNOFF_CONFIGS))

.PHONY: all test signoff clean

all: build/ctrl/azflash_ctrl.spice

include flow/ctrl.mk

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit $$?; done

clean:
	rm -rf build
