* step: load step from 1 to 40 uA in 10 ns at 4 us from an initialised state, 3 us observed
.param vset=0.45
.param vrail={vdd} vin0={vdd} tup=1n tclk=50n trst=275n
.param il0=1u tl1=4u il1=1u tl2=4.01u il2=40u vch={vset} tch=200n
.param tstep=1n tstop=7u
.param idroop={il0} voff=0
* only VOUT is judged: the RTL controller through d_cosim
.param ctrl_gates=0
.model ds_ctrl_vl d_cosim simulation="$ROOT/build/ctrl/ds_ctrl_cosim.so" delay=1p
.include $ROOT/benches/top_cosim.inc
.include $ROOT/benches/load.inc
.include $ROOT/benches/converter.inc
.include $ROOT/benches/init.inc
XDUT vin 0 vout vref clk rst_n range1 range pgood ds_top_cosim
.end
