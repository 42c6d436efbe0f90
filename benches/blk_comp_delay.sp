* blk_comp_delay: ds_comparator decision time at 1 mV and energy a decision
.param rtap={58/85}
.param vtrip={0.30/rtap}
.param dv={1e-3/rtap}   ; 1 mV at FB

* supply, sensed at the comparator only
VSUP vsup 0 {vdd}
RSUP vsup vdec 10
CDEC vdec 0 100p
VSNS vdec vin 0

* clock and reference
VCK ckg 0 PULSE({vdd} 0 50n 1n 1n 49n 100n)
RCK ckg clk 100
VREFS vrs 0 0.30
RREF vrs inp 10k

* VOUT 1 mV at FB above, below, above, below VREF at the edges of 50, 150, 250 and 350 ns
VOS vos 0 PWL(0 {vtrip+dv} 110n {vtrip+dv} 111n {vtrip-dv} 210n {vtrip-dv} 211n {vtrip+dv}
+ 310n {vtrip+dv} 311n {vtrip-dv})
ROS vos vout 100
VRNG range 0 0

* device under test
XDIV vdec 0 vout 0 range fb ds_divider
XDUT vin 0 clk inp fb below ds_comparator
XLD below_b below vdec 0 sg13g2_inv_1   ; the controller's input, on the rail, not counted

.ic v(below)=0 v(xdut.qb)={vdd}
.csparam vdd={vdd}
.save v(clk) v(below) v(fb) v(inp) v(xdut.gp) v(vin) i(VSNS)
.tran 20p 400n
.control
run
let hv = vdd/2
meas tran t_e1 when v(clk)=hv fall=2
meas tran t_b1 when v(below)=hv rise=1
meas tran t_e2 when v(clk)=hv fall=3
meas tran t_b2 when v(below)=hv fall=1

* overdrive as the pair sees it: both gates just before each deciding edge
let s1 = t_e1 - 0.5e-9
let s2 = t_e2 - 0.5e-9
meas tran od1 find v(fb) at=$&s1
meas tran ir1 find v(xdut.gp) at=$&s1
meas tran od2 find v(fb) at=$&s2
meas tran ir2 find v(xdut.gp) at=$&s2

* energy over the two deciding cycles, from the comparator's own supply pin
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
