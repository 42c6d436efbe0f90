* reg: mean output, ripple, efficiency and lowest bottom plate over 10 us from an initialised state
.param vset=0.45 iload=20u
.param vrail={vdd} vin0={vdd} tup=1n tclk=50n trst=275n
.param il0={iload} tl1=1n il1={iload} tl2=2n il2={iload} vch={vset} tch=200n
.param tstep=1n tstop=10.3u
.param idroop={iload} voff=0
* gate-level controller where its supply current counts (efficiency at 5 and 20 uA), the RTL one
* through d_cosim at 1 and 40 uA, where only VOUT is judged: a third of the CPU time
.param ctrl_gates={iload > 2u && iload < 30u ? 1 : 0}
.model ds_ctrl_vl d_cosim simulation="$ROOT/build/ctrl/ds_ctrl_cosim.so" delay=1p
.include $ROOT/cells/ds_top.spice
.include $ROOT/benches/top_cosim.inc
.include $ROOT/benches/load.inc
.include $ROOT/benches/converter.inc
.include $ROOT/benches/init.inc
.if (ctrl_gates == 1)
XDUT vin 0 vout vref clk rst_n range1 range pgood ds_top
.else
XDUT vin 0 vout vref clk rst_n range1 range pgood ds_top_cosim
.endif
.end
