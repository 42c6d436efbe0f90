* blk_comp_delay: ds_comparator decision time at 1 mV overdrive and energy per decision
* FB comes from the real ds_divider (RANGE=0, tap T0): VOUT steps so that FB sits 1 mV above,
* then 1 mV below, then 1 mV above VREF at successive CLK falling edges (BELOW 0 -> 1 -> 0).
* VREF 0.30 V through 10 kohm; CLK 10 MHz, 1 ns edges through 100 ohm; VIN through 10 ohm
* with 100 pF of rail decoupling; BELOW loaded by an sg13g2_inv_1 (the controller's input).
* Prints: delay_rise_ns, delay_fall_ns (CLK pin 50% falling to BELOW 50%), delay_ns (worst),
*         od_rise_mv, od_fall_mv (FB - INP at the deciding edge), energy_pj (per decision).
.param rtap=0.682353          ; 58/85: tap T0 ratio (ds_divider)
.param vtrip={0.30/rtap}
.param dv={1e-3/rtap}         ; 1 mV at FB

VSUP vsup 0 {vdd}
RSUP vsup vdec 10
CDEC vdec 0 100p
VSNS vdec vin 0               ; sense: comparator supply current only
VCK ckg 0 PULSE({vdd} 0 50n 1n 1n 49n 100n)
RCK ckg clk 100
VREFS vrs 0 0.30
RREF vrs inp 10k
* VOUT: above by 1 mV (edge at 50 ns), below (150 ns), above (250 ns), below (350 ns)
VOS vos 0 PWL(0 {vtrip+dv} 110n {vtrip+dv} 111n {vtrip-dv} 210n {vtrip-dv} 211n {vtrip+dv}
+ 310n {vtrip+dv} 311n {vtrip-dv})
ROS vos vout 100
VRNG range 0 0

XDIV vdec 0 vout range fb ds_divider
XDUT vin 0 clk inp fb below ds_comparator
XLD below_b below vdec 0 sg13g2_inv_1   ; next stage, on the rail (not counted)

.ic v(below)=0 v(xdut.qb)={vdd}
.csparam vdd={vdd}
.options method=gear reltol=1e-4
.save v(clk) v(below) v(fb) v(inp) v(vin) i(VSNS) v(xdut.op) v(xdut.on)
.tran 20p 400n
.control
run
let hv = vdd/2
meas tran t_e1 when v(clk)=hv fall=2
meas tran t_b1 when v(below)=hv rise=1
meas tran t_e2 when v(clk)=hv fall=3
meas tran t_b2 when v(below)=hv fall=1
meas tran od1 find v(fb) at=t_e1
meas tran ir1 find v(inp) at=t_e1
meas tran od2 find v(fb) at=t_e2
meas tran ir2 find v(inp) at=t_e2
let p = v(vin)*i(VSNS)
meas tran e2c integ p from=150n to=350n
let dr = (t_b1 - t_e1)*1e9
let df = (t_b2 - t_e2)*1e9
let dmax = dr*(dr ge df) + df*(df gt dr)
let odr = (od1 - ir1)*1e3
let odf = (od2 - ir2)*1e3
let epj = abs(e2c)/2*1e12
echo "delay_rise_ns = $&dr"
echo "delay_fall_ns = $&df"
echo "delay_ns = $&dmax"
echo "od_rise_mv = $&odr"
echo "od_fall_mv = $&odf"
echo "energy_pj = $&epj"
.endc
.end
