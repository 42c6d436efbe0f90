# Dasher-Step: build everything from source.
#   make            sizing tables, controller netlist and co-simulation library, layouts
#   make test       pytest on the measurement code, the model and the bench structure
#   make typical    every whole-converter bench at the typical corner through signoff, side by side
SHELL       := /bin/bash
PYTHON      := $(CURDIR)/.venv/bin/python
SIGNOFF_CFG := signoff/dasher_step.toml
export PDK  ?= ihp-sg13g2

.PHONY: all test typical clean
all:

include $(sort $(wildcard mk/*.mk))

test:
	$(PYTHON) -m pytest -q tests

typical: ctrl layout
	signoff sim $(SIGNOFF_CFG) reg quiescent step startup main --corner typical --out build/typical

clean:
	rm -rf build
