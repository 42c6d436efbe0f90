* ctrl: ds_ctrl's power with the flag high: counting, idle, alternating and always below
* BELOW changes 3 ns after each CLK fall and is decided at the next CLK rise. Reset ends at
* 320 ns and the decision at 550 ns, above, raises PGOOD. Above from there: every cycle is
* sampled up to the 7th (pcount_uw over 650-1250 ns), and from the 8th at 1250 ns three low
* phases in four are skipped (pidle_uw over 1650-3250 ns, four whole periods). The comparator
* decides below in the sampled low phase at 3600 ns, then above and below in turn to 4650 ns
* (palt_uw over 3750-4750 ns), then below from 4600 ns (pbelow_uw over 4750-5250 ns, a run of
* 7, under the 8 that drop the flag).
.csparam vdd={vdd}
VSUP vin 0 {vdd}
VCLK clks 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
RCLK clks clk 100
VRST rsts 0 pwl(0 0 320n 0 321n {vdd})
RRST rsts rst_n 100
VBEL bels 0 pwl(0 0 3603n 0 3604n {vdd} 3703n {vdd} 3704n 0 3803n 0 3804n {vdd} 3903n {vdd}
+ 3904n 0 4003n 0 4004n {vdd} 4103n {vdd} 4104n 0 4203n 0 4204n {vdd} 4303n {vdd} 4304n 0 4403n
+ 0 4404n {vdd} 4503n {vdd} 4504n 0 4603n 0 4604n {vdd})
RBEL bels below 100
XDUT vin 0 clk rst_n below gclk pgood cmpclk ds_ctrl
* the non-overlap generator's input and the pin, as estimated wire
CGCK gclk 0 25f
CPG pgood 0 20f
* cmpclk: 20 fF of wire and the comparator's clock input, ~15 fF
CCMP cmpclk 0 35f

.control
save i(vsup) v(pgood)
* steps of 0.5 ns at most: with 2 ns the run at slow stopped at a clock edge (docs/failures.md)
tran 0.5n 5300n
let p = -i(vsup)*vdd
meas tran p_count avg p from=650n to=1250n
meas tran p_idle avg p from=1650n to=3250n
meas tran p_alt avg p from=3750n to=4750n
meas tran p_below avg p from=4750n to=5250n
meas tran pg_min min v(pgood) from=800n to=5300n
let pcount_uw = p_count*1e6
let pidle_uw = p_idle*1e6
let palt_uw = p_alt*1e6
let pbelow_uw = p_below*1e6
let pg_high = pg_min gt vdd/2
echo "pidle_uw = $&pidle_uw"
echo "palt_uw = $&palt_uw"
echo "pbelow_uw = $&pbelow_uw"
echo "pcount_uw = $&pcount_uw"
echo "pgood_high = $&pg_high"
.endc
.end
