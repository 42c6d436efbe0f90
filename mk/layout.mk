# Layout of the drawn blocks: one gdstk script a cell, devices from the kit's PCells.
#   make layout   -> build/layout/ds_power_stage.gds, build/layout/ds_drivers.gds
# $(PYTHON), the project's interpreter (tools/setup.sh), has gdstk and the klayout module
LAYOUT_CELLS := ds_power_stage ds_drivers

.PHONY: layout
layout: $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUT_CELLS)))

# Each script gets a temporary folder of its own: the kit's PyCell library writes and deletes
# fixed file names in it, so two scripts under make -j sharing /tmp remove each other's files.
build/layout/%.gds: layout/%.py
	@mkdir -p $(dir $@) build/layout/tmp-$*
	TMPDIR=$(CURDIR)/build/layout/tmp-$* KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  $(PYTHON) $< $@
all: layout

# pictures of the drawn cells for docs/ (committed, made by this target)
.PHONY: layout-png
layout-png: layout
	$(PYTHON) layout/plot.py build/layout/ds_drivers.gds docs/layout_ds_drivers.png 1200 400
	$(PYTHON) layout/plot.py build/layout/ds_power_stage.gds docs/layout_ds_power_stage.png 900 900
