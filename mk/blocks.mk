# Block benches: each block's shortest deck at the three corners (benches/blocks.toml).
#   make blocks      -> build/blocks/CORNER.txt, every figure printed
#   make crossings   -> build/crossings/CORNER.txt, reg and the block benches at the crossings
#                       (benches/crossings.toml; not in `all`, recorded in docs/crossings.md)
.PHONY: blocks crossings
all: blocks

BLOCK_BENCHES := compdelay fbstep deadtime edges ctrl_gate ctrl_cosim pump divider
CROSSINGS     := slow_cold_high fast_hot_low fast_cold_high slow_hot_low slow_fast_passives fast_slow_passives

blocks: ctrl
	@mkdir -p build/blocks
	signoff sim benches/blocks.toml $(BLOCK_BENCHES) --corner typical,slow,fast --out build/blocks/run \
	  > build/blocks/all.txt 2>&1 || { cat build/blocks/all.txt; exit 1; }
	cat build/blocks/all.txt

crossings: ctrl layout
	@mkdir -p build/crossings
	for c in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml reg --corner $$c --at vset=0.45,0.6 --at iload=1e-6,4e-5 \
	    --out build/crossings/reg_$$c > build/crossings/reg_$$c.txt 2>&1 || { cat build/crossings/reg_$$c.txt; exit 1; }; \
	  signoff sim benches/crossings.toml compdelay fbstep deadtime edges ctrl_gate pump divider --corner $$c \
	    --out build/crossings/blk_$$c > build/crossings/blk_$$c.txt 2>&1 || { cat build/crossings/blk_$$c.txt; exit 1; }; \
	done
	cat build/crossings/*.txt
