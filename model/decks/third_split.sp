* third_split: the reg bench at gain 1/3 with a meter on every block's supply (model/third_split.py)
* The converter is ds_top_split, which model/third_split.py writes from cells/ds_top.spice with a
* 0 V source in each block's VIN pin but the stage's, in each gate line and in the divider's
* VOUT pin; split_probes.inc saves the channel currents of the stage's switches and of every
* driver device, split_lets.inc sums them and writes split.dat beside converter.inc's wave.dat.
.param vset=0.3 iload=10u
.param vrail={vdd} vin0={vdd} tup=1n tclk=50n trst=275n
.param il0={iload} tl1=1n il1={iload} tl2=2n il2={iload} vch={vset} tch=200n
.param tstep=1n tstop=10.3u
.param idroop={iload} voff=0
.param ctrl_gates=1
.include ds_top_split.spice
.include $ROOT/benches/load.inc
.include split_probes.inc
.include $ROOT/benches/converter.inc
.include $ROOT/benches/init.inc
XDUT vin 0 vout vref clk rst_n range1 range pgood ds_top_split

* COUT's gate leakage: a copy of its MOS part with the gate on a buffer of VOUT, so the
* copy's current is that of COUT's MOS part (its charging current cancels over the window)
ELK vlk 0 vout 0 1
VLKM vlk vlkg 0
.include split_cout.inc

* block supplies in pJ, as converter.inc's meters; gate lines: the charge drawn up from VIN
.include split_meters.inc

.include split_lets.inc
.end
