# Block benches (not rows): each block's shortest deck at the three corners, through signoff
# with a generated configuration (the sign-off configuration holds the whole-converter rows).
#   make blocks   -> build/blocks/{typical,slow,fast}.txt (every figure printed), run by `make`
# A bench that cannot run makes signoff sim fail, and with it this target.
.PHONY: blocks
all: blocks

BLOCKS_CFG := build/blocks/blocks.toml
BLOCK_BENCHES := compdelay fbstep deadtime edges ctrl_gate ctrl_cosim pump

$(BLOCKS_CFG): mk/blocks.mk
	@mkdir -p $(dir $@)
	@printf '%s\n' 'include = "signoff/dasher_step.limits.toml"' '[library]' \
	  'cells = ["ds_power_stage", "ds_drivers", "ds_nonoverlap", "ds_comparator", "ds_divider", "ds_ctrl"]' \
	  'schematic = "cells/{cell}.spice"' \
	  '[[cell]]' 'name = "ds_ctrl"' 'schematic = "build/ctrl/ds_ctrl.spice"' \
	  '[spice]' 'options = "method=gear reltol=1e-4 rshunt=1e12 trtol=1 klu"' \
	  '[[bench]]' 'name = "compdelay"' 'deck = "benches/blk_comp_delay.sp"' \
	  '[[bench]]' 'name = "fbstep"' 'deck = "benches/blk_fb_step.sp"' \
	  '[[bench]]' 'name = "deadtime"' 'deck = "benches/blk_deadtime.sp"' \
	  '[[bench]]' 'name = "edges"' 'deck = "benches/blk_edges.sp"' \
	  '[[bench]]' 'name = "ctrl_gate"' 'deck = "benches/blk_ctrl_gate.sp"' \
	  '[[bench]]' 'name = "ctrl_cosim"' 'deck = "benches/blk_ctrl_cosim.sp"' \
	  '[[bench]]' 'name = "pump"' 'deck = "benches/blk_pump.sp"' > $@

blocks: $(BLOCKS_CFG) ctrl
	for c in typical slow fast; do \
	  signoff sim $(BLOCKS_CFG) $(BLOCK_BENCHES) --corner $$c --out build/blocks/$$c \
	    > build/blocks/$$c.txt 2>&1 || { cat build/blocks/$$c.txt; exit 1; }; \
	  cat build/blocks/$$c.txt; done
