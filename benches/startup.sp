* startup: VIN ramps from 0 to 1.08 V in 1 us at every corner, RST_N released at 1 us, 40 uA,
* everything discharged at the start
.param vset=0.45 iload=40u
.param vrail=1.08 vin0=0 tup=1u tclk=1.05u trst=1u
.param il0=0 tl1=1u il1={iload} tl2=1.001u il2={iload} vch={vset} tch=1.2u
* 10 us: at most 4.3 us to the window (slow, 0.60 V), then 5.7 us or more of regulation at 40 uA
.param tstep=1n tstop=10u
* only VOUT is judged: the RTL controller through d_cosim
.param ctrl_gates=0
.model ds_ctrl_vl d_cosim simulation="$ROOT/build/ctrl/ds_ctrl_cosim.so" delay=1p
.include $ROOT/benches/top_cosim.inc
.include $ROOT/benches/load.inc
.include $ROOT/benches/converter.inc
XDUT vin 0 vout vref clk rst_n range1 range pgood ds_top_cosim
.end
