* reg: mean output, ripple, efficiency and lowest bottom plate over 10 us from an initialised state
.param vset=0.45 iload=20u
.param vrail={vdd} vin0={vdd} tup=1n tclk=50n trst=275n
.param il0={iload} tl1=1n il1={iload} tl2=2n il2={iload} vch={vset} tch=200n
.param tstep=1n tstop=10.3u
.param idroop={iload} voff=0
.include $ROOT/cells/ds_top.spice
.include $ROOT/benches/load.inc
.include $ROOT/benches/converter.inc
.include $ROOT/benches/init.inc
XDUT vin 0 vout vref clk rst_n range pgood ds_top
.end
