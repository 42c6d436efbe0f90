# Block benches: each block's shortest deck at the three corners (benches/blocks.toml), for
# design work; not in `all`, since the model's bench prints the block figures at every corner.
#   make blocks      -> build/blocks/all.txt, every figure printed
#   make crossings   -> build/crossings/{reg,blocks}.txt, reg (1, 20, 38.5 and 40 uA; 38.5 uA is the
#                       model's worst load for ripple, docs/load_sweep.md) and the block
#                       benches at the crossings (benches/crossings.toml; not in `all`, recorded in
#                       docs/crossings.md)
#   make crossings-third -> build/crossings/third.txt, reg at 0.30 V (gain 1/3), 1 and 20 uA
.PHONY: blocks crossings crossings-third

BLOCK_BENCHES := compdelay fbstep deadtime edges ctrl_gate ctrl_cosim pump divider
comma := ,
space := $(empty) $(empty)
CROSSINGS     := slow_cold_high fast_hot_low fast_cold_high slow_hot_low slow_fast_passives fast_slow_passives

blocks: ctrl
	@mkdir -p build/blocks
	signoff sim benches/blocks.toml $(BLOCK_BENCHES) --corner typical,slow,fast --out build/blocks/run \
	  > build/blocks/all.txt 2>&1 || { cat build/blocks/all.txt; exit 1; }
	cat build/blocks/all.txt

crossings: ctrl layout
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml reg --corner $(subst $(space),$(comma),$(CROSSINGS)) \
	  --at vset=0.45,0.6 --at iload=1e-6,2e-5,3.85e-5,4e-5 --out build/crossings/reg > build/crossings/reg.txt 2>&1 \
	  || { cat build/crossings/reg.txt; exit 1; }
	signoff sim benches/crossings.toml $(filter-out ctrl_cosim,$(BLOCK_BENCHES)) \
	  --corner $(subst $(space),$(comma),$(CROSSINGS)) --out build/crossings/blocks \
	  > build/crossings/blocks.txt 2>&1 || { cat build/crossings/blocks.txt; exit 1; }
	cat build/crossings/reg.txt build/crossings/blocks.txt

# the third range (gain 1/3) at each crossing, 1 and 20 uA; the RTL controller, since only
# VOUT is judged (the third range's efficiency row is at 10 uA)
crossings-third: ctrl layout
	@mkdir -p build/crossings
	signoff sim benches/crossings.toml reg --corner $(subst $(space),$(comma),$(CROSSINGS)) \
	  --at vset=0.3 --at iload=1e-6,2e-5 --at ctrl_gates=0 --out build/crossings/third \
	  > build/crossings/third.txt 2>&1 || { cat build/crossings/third.txt; exit 1; }
	cat build/crossings/third.txt
