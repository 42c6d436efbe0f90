* quiescent: input power with the sink off and the chain static, by transient from an initialised state
.param vset=0.45
.param vrail={vdd} vin0={vdd} tup=1n tclk=50n trst=275n
.param il0=0 tl1=1n il1=0 tl2=2n il2=0 vch=0 tch=200n
.param tstep=1n tstop=10.3u
* VOUT starts 15 mV low, under the trip of either tap, so the window opens with a keep-alive
* pump. At 0.45 V the next is beyond the window; at 0.60 V VOUT droops back to the trip inside
* it and a second pump follows (8.55 us in the CI run of 7dc413a). The figure is an upper bound
.param idroop=0 voff=-15m
* the controller's supply current counts: gate level
.param ctrl_gates=1
.include $ROOT/cells/ds_top.spice
.include $ROOT/benches/load.inc
.include $ROOT/benches/converter.inc
.include $ROOT/benches/init.inc
XDUT vin 0 vout vref clk rst_n range1 range pgood ds_top
.end
