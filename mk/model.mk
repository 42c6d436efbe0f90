# The model: its tests run with `make test`; its two command benches run in sign-off.
#   make yield-all   the yield's 2000 draws in both ranges at every corner (build/yield/), for the
#                    datasheet; too long for CI, which runs the slow corner's 0.45 V range
#   make yield-third the same in the third range (gain 1/3, 0.30 V, 1 and 20 uA)
#   make model-sweep the model at 1-40 uA in 0.5 uA steps under the post-pump rule, slow and fast,
#                    both ranges (benches/corners.toml): the worst ripple, the double pumps and
#                    the worst mean error; each run's table load by load in its sweep.txt
#   make plots       the datasheet's curves (docs/*.png) from the last `signoff run` of
#                    signoff/dasher_step.toml (build/signoff/dasher_step/), the last
#                    `make eff-curve` (build/eff/run/) and the last `make model-eff`
#                    (build/model_eff/run/, the model's tables with the controller's power)
#   make plots-third the third range's start-up and load step (docs/third_range.png) from the
#                    last `signoff run` and the last `make corners-third`
.PHONY: yield-all yield-third model-sweep plots plots-third
yield-all: ctrl layout
	@mkdir -p build/yield
	signoff sim $(SIGNOFF_CFG) yield --corner typical,slow,fast --at vset=0.45,0.6 \
	  --out build/yield/run > build/yield/yield.txt 2>&1 || { cat build/yield/yield.txt; exit 1; }
	cat build/yield/yield.txt

yield-third: ctrl layout
	@mkdir -p build/yield
	signoff sim $(SIGNOFF_CFG) yield --corner typical,slow,fast --at vset=0.3 \
	  --out build/yield/third > build/yield/third.txt 2>&1 || { cat build/yield/third.txt; exit 1; }
	cat build/yield/third.txt

model-sweep: ctrl layout
	@mkdir -p build/model_sweep
	signoff sim benches/corners.toml model_sweep --corner slow,fast --at vset=0.45,0.6 \
	  --out build/model_sweep/run > build/model_sweep/model_sweep.txt 2>&1 \
	  || { cat build/model_sweep/model_sweep.txt; exit 1; }
	cat build/model_sweep/model_sweep.txt

plots:
	$(PYTHON) tools/plots.py build/signoff/dasher_step build/eff/run build/model_eff/run docs

plots-third:
	$(PYTHON) tools/plots.py third build/signoff/dasher_step build/corners/third docs
