* main: reg at 20 uA with rtl/ds_ctrl.sv in the loop (Verilator, d_cosim) in place of the gate-level ds_ctrl
.param vset=0.45 iload=20u
.param vrail={vdd} vin0={vdd} tup=1n tclk=50n trst=275n
.param il0={iload} tl1=1n il1={iload} tl2=2n il2={iload} vch={vset} tch=200n
.param tstep=1n tstop=10.3u
.param idroop={iload} voff=0
.param ctrl_gates=0
.model ds_ctrl_vl d_cosim simulation="$ROOT/build/ctrl/ds_ctrl_cosim.so" delay=1p
.include $ROOT/benches/top_cosim.inc
.include $ROOT/benches/load.inc
.include $ROOT/benches/converter.inc
.include $ROOT/benches/init.inc
XDUT vin 0 vout vref clk rst_n range1 range pgood ds_top_cosim
.end
