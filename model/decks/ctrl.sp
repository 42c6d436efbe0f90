* ctrl: ds_ctrl's power with the flag high, idle, alternating and always below
* BELOW changes 3 ns after each CLK fall and is decided at the next CLK rise. Reset ends at
* 320 ns and the decision at 550 ns, above, raises PGOOD; then above to 1050 ns (idle), below
* and above in turn from 1150 to 2050 ns, and below from 2150 ns (a run of 5, under the 32 that
* drop the flag).
.csparam vdd={vdd}
* logic alone: the default truncation tolerance, since no latch regenerates slowly here
.option trtol=7
VSUP vin 0 {vdd}
VCLK clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
RCLK clks clk 100
VRST rsts 0 pwl(0 0 320n 0 321n {vdd})
RRST rsts rst_n 100
VBEL bels 0 pwl(0 0 1103n 0 1104n {vdd} 1203n {vdd} 1204n 0 1303n 0 1304n {vdd} 1403n {vdd} 1404n 0
+ 1503n 0 1504n {vdd} 1603n {vdd} 1604n 0 1703n 0 1704n {vdd} 1803n {vdd} 1804n 0
+ 1903n 0 1904n {vdd} 2003n {vdd} 2004n 0 2103n 0 2104n {vdd})
RBEL bels below 100
XDUT vin 0 clk rst_n below gclk pgood ds_ctrl
* the non-overlap generator's input and the pin, as estimated wire
CGCK gclk 0 25f
CPG pgood 0 20f

.control
save i(vsup) v(pgood)
tran 2n 2600n
let p = -i(vsup)*vdd
meas tran p_idle avg p from=600n to=1100n
meas tran p_alt avg p from=1100n to=2100n
meas tran p_below avg p from=2100n to=2600n
meas tran pg_min min v(pgood) from=800n to=2600n
let pidle_uw = p_idle*1e6
let palt_uw = p_alt*1e6
let pbelow_uw = p_below*1e6
let pg_high = pg_min gt vdd/2
echo "pidle_uw = $&pidle_uw"
echo "palt_uw = $&palt_uw"
echo "pbelow_uw = $&pbelow_uw"
echo "pgood_high = $&pg_high"
.endc
.end
