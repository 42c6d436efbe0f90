# Block benches of ds_nonoverlap + ds_drivers through signoff, at the three corners.
#   make blk-drivers   -> build/signoff/drv_{deadtime,edges}_{typical,slow,fast}/.../run.log
# The configuration is written into build/ (the project's signoff/dasher_step.toml lists the
# whole-converter rows); each bench runs both ranges inside its deck (alterparam range).
.PHONY: blk-drivers
DRV_CFG := build/drivers.toml

$(DRV_CFG): mk/drivers.mk
	@mkdir -p build
	@printf '%s\n' 'include = "signoff/dasher_step.limits.toml"' '[library]' \
	  'cells = ["ds_nonoverlap", "ds_drivers"]' 'schematic = "cells/{cell}.spice"' \
	  '[[bench]]' 'name = "deadtime"' 'deck = "benches/blk_deadtime.sp"' \
	  '[[bench]]' 'name = "edges"' 'deck = "benches/blk_edges.sp"' > $@

blk-drivers: $(DRV_CFG) cells/ds_nonoverlap.spice cells/ds_drivers.spice benches/blk_deadtime.sp benches/blk_edges.sp
	for c in typical slow fast; do for b in deadtime edges; do \
	  signoff sim $(DRV_CFG) $$b --corner $$c --out build/signoff/drv_$${b}_$$c || exit 1; done; done
