# comp: ds_comparator and ds_divider block benches (comparator delay and energy, FB step and
# kickback) at the three corners, through signoff with a generated private configuration.
# The sign-off bench benches/comp.sp runs from signoff/dasher_step.toml (row comparator_offset).
.PHONY: comp-blocks

COMP_CFG := build/comp/blocks.toml

$(COMP_CFG): mk/comp.mk
	mkdir -p $(dir $@)
	printf '%s\n' 'include = "signoff/dasher_step.limits.toml"' '[library]' \
	  'cells = ["ds_comparator", "ds_divider"]' 'schematic = "cells/{cell}.spice"' \
	  '[[bench]]' 'name = "compdelay"' 'deck = "benches/blk_comp_delay.sp"' \
	  '[[bench]]' 'name = "fbstep"' 'deck = "benches/blk_fb_step.sp"' > $@

comp-blocks: $(COMP_CFG)
	for b in compdelay fbstep; do for c in typical slow fast; do \
	  signoff sim $(COMP_CFG) $$b --corner $$c || exit 1; done; done | tee build/comp/blocks.txt
