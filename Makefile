# Dasher-Step: build everything from source.
#   make            sizing tables, controller netlist and co-simulation library, block benches
#   make test       pytest on the measurement code
#   make typical    the whole converter at the typical corner through signoff
# Each block's rules live in mk/*.mk.
SHELL       := /bin/bash
PYTHON      ?= python3
SIGNOFF_CFG := signoff/dasher_step.toml
export PDK  ?= ihp-sg13g2

.PHONY: all test typical clean
all:

include $(sort $(wildcard mk/*.mk))

test:
	$(PYTHON) -m pytest -q tests

typical:
	for b in reg quiescent step startup main; do \
	  signoff sim $(SIGNOFF_CFG) $$b --corner typical --out build/typical/$$b || exit 1; done

clean:
	rm -rf build
