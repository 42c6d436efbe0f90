# The project's rows at the slow and fast corners, and the datasheet's efficiency points, outside
# CI (benches/corners.toml); docs/corners.md records what they printed.
#   make corners     comparator and divider mismatch rows, non-overlap, efficiency at 5 uA (at
#                    typical too, 40%: not in CI, see benches/corners.toml); each
#                    row at its own ranges and temperatures (an --at for vset would hold the
#                    0.45 V divider row to the 0.60 V tap too)
#   make eff-curve   efficiency at 2, 5, 10, 20 and 40 uA, typical and fast, gate-level controller
#   make model-eff   the model's efficiency beside the transistors' at 20 uA, every corner and range
#   make ctrl-cells  the controller's power cell by cell at typical (model/ctrl_cells.py)
#   make load-sweep  the reg deck at 1-40 uA (ten loads), both ranges, slow and fast, RTL
#                    controller: mean, ripple, double pumps and pumps in a row load by load
#                    (40 runs of ~4 min; bench load_sweep, which no row reads)
#   make corners-third  the third range's rows (gain 1/3, 0.30 V) at slow and fast, and
#                    its efficiency row at typical too (benches/third.toml), each row at its
#                    own corners
.PHONY: corners eff-curve model-eff ctrl-cells corners-third load-sweep
CORNERS_CFG := benches/corners.toml

corners: ctrl layout
	@mkdir -p build/corners
	signoff sim $(CORNERS_CFG) comp divider --corner slow,fast --samples 40 \
	  --out build/corners/mismatch > build/corners/mismatch.txt 2>&1 || { cat build/corners/mismatch.txt; exit 1; }
	signoff sim $(CORNERS_CFG) deadtime --corner slow,fast \
	  --out build/corners/deadtime > build/corners/deadtime.txt 2>&1 || { cat build/corners/deadtime.txt; exit 1; }
	signoff sim $(CORNERS_CFG) reg --corner typical,slow,fast --at iload=5e-6 \
	  --out build/corners/reg5 > build/corners/reg5.txt 2>&1 || { cat build/corners/reg5.txt; exit 1; }
	cat build/corners/mismatch.txt build/corners/deadtime.txt build/corners/reg5.txt

eff-curve: ctrl layout
	@mkdir -p build/eff
	signoff sim $(CORNERS_CFG) curve --corner typical,fast --at vset=0.45,0.6 \
	  --at iload=2e-6,5e-6,10e-6,20e-6,40e-6 --at ctrl_gates=1 \
	  --out build/eff/run > build/eff/eff.txt 2>&1 || { cat build/eff/eff.txt; exit 1; }
	cat build/eff/eff.txt

model-eff: ctrl layout
	@mkdir -p build/model_eff
	signoff sim $(CORNERS_CFG) model_eff --corner typical,slow,fast --at vset=0.45,0.6 \
	  --out build/model_eff/run > build/model_eff/model_eff.txt 2>&1 || { cat build/model_eff/model_eff.txt; exit 1; }
	cat build/model_eff/model_eff.txt

SWEEP_LOADS := 1e-6 2e-6 5e-6 10e-6 15e-6 20e-6 25e-6 30e-6 35e-6 40e-6

load-sweep: ctrl layout
	@mkdir -p build/load_sweep
	signoff sim $(CORNERS_CFG) load_sweep --corner slow,fast --at vset=0.45,0.6 \
	  --at iload=$(subst $(space),$(comma),$(SWEEP_LOADS)) --at ctrl_gates=0 \
	  --out build/load_sweep/run > build/load_sweep/load_sweep.txt 2>&1 \
	  || { cat build/load_sweep/load_sweep.txt; exit 1; }
	cat build/load_sweep/load_sweep.txt

ctrl-cells: ctrl
	@mkdir -p build/ctrl_cells
	signoff sim $(CORNERS_CFG) ctrl_cells --corner typical \
	  --out build/ctrl_cells/run > build/ctrl_cells/ctrl_cells.txt 2>&1 || { cat build/ctrl_cells/ctrl_cells.txt; exit 1; }
	grep -v " = " build/ctrl_cells/run/spec/ctrl_cells/typical/command.log
	cat build/ctrl_cells/ctrl_cells.txt

corners-third: ctrl layout
	@mkdir -p build/corners
	signoff sim benches/third.toml reg step startup \
	  --out build/corners/third > build/corners/third.txt 2>&1 || { cat build/corners/third.txt; exit 1; }
	cat build/corners/third.txt
