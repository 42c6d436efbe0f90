* ctrl: ds_ctrl's power with the flag high: counting, idle and always below
* BELOW changes 3 ns after each CLK fall and is decided at the next CLK rise. Reset ends at
* 320 ns and the decision at 550 ns, above, raises PGOOD. Above from there: every cycle is
* sampled up to the 7th (pcount_uw over 650-1250 ns), and from the 8th at 1250 ns three low
* phases in four are skipped (pidle_uw over 1650-2450 ns, two whole periods). The comparator
* decides below in the sampled low phase at 2800 ns and from then on (pbelow_uw over
* 2950-3450 ns, in a run of 7, under the 8 that drop the flag). The model takes these three
* figures; the run ends at 3500 ns.
.csparam vdd={vdd}
VSUP vin 0 {vdd}
VCLK clks 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
RCLK clks clk 100
VRST rsts 0 pwl(0 0 320n 0 321n {vdd})
RRST rsts rst_n 100
VBEL bels 0 pwl(0 0 2803n 0 2804n {vdd})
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
tran 0.5n 3500n
let p = -i(vsup)*vdd
meas tran p_count avg p from=650n to=1250n
meas tran p_idle avg p from=1650n to=2450n
meas tran p_below avg p from=2950n to=3450n
meas tran pg_min min v(pgood) from=800n to=3500n
let pcount_uw = p_count*1e6
let pidle_uw = p_idle*1e6
let pbelow_uw = p_below*1e6
let pg_high = pg_min gt vdd/2
echo "pidle_uw = $&pidle_uw"
echo "pbelow_uw = $&pbelow_uw"
echo "pcount_uw = $&pcount_uw"
echo "pgood_high = $&pg_high"
.endc
.end
