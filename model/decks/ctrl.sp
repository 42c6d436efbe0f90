* ctrl: ds_ctrl's power with the flag high: idle, a pump every nine cycles, always below
* BELOW changes 3 ns after each CLK fall and is decided at the next CLK rise. Reset ends at
* 320 ns and the decision at 500 ns, above, raises PGOOD. Above from there: no grant
* (pidle_uw over 650-1250 ns). From 1300 ns one decision of below every nine cycles, as at
* 20 uA, typical, 0.45 V (ppump_uw over 1250-3050 ns, two periods). From 3500 ns every
* decision is below and the stage is granted every cycle (pbelow_uw over 4050-5050 ns, where
* PGOOD has fallen). The run ends at 5100 ns.
.csparam vdd={vdd}
VSUP vin 0 {vdd}
VCLK clks 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
RCLK clks clk 100
VRST rsts 0 pwl(0 0 320n 0 321n {vdd})
RRST rsts rst_n 100
VBEL bels 0 pwl(0 0
+ 1303n 0 1304n {vdd} 1396n {vdd} 1397n 0
+ 2203n 0 2204n {vdd} 2296n {vdd} 2297n 0
+ 3103n 0 3104n {vdd} 3196n {vdd} 3197n 0
+ 3503n 0 3504n {vdd})
RBEL bels below 100
XDUT vin 0 clk rst_n below gclk pgood cmpclk ds_ctrl
* the non-overlap generator's input and the pin, as estimated wire
CGCK gclk 0 25f
CPG pgood 0 20f
* cmpclk: 20 fF of wire and the comparator's clock input, ~15 fF
CCMP cmpclk 0 35f

.control
save i(vsup) v(pgood) v(gclk)
* steps of 0.5 ns at most: with 2 ns the run at slow stopped at a clock edge (docs/failures.md)
tran 0.5n 5100n
let p = -i(vsup)*vdd
meas tran p_idle avg p from=650n to=1250n
meas tran p_pump avg p from=1250n to=3050n
meas tran p_below avg p from=4050n to=5050n
meas tran pg_min min v(pgood) from=800n to=3450n
* grants in the pump window (two expected) and in the always-below window (ten expected)
meas tran g_pump integ v(gclk) from=1250n to=3050n
meas tran g_below integ v(gclk) from=4050n to=5050n
let pidle_uw = p_idle*1e6
let ppump_uw = p_pump*1e6
let pbelow_uw = p_below*1e6
let pg_high = pg_min gt vdd/2
let grants_pump = g_pump/(vdd*50e-9)
let grants_below = g_below/(vdd*50e-9)
echo "pidle_uw = $&pidle_uw"
echo "ppump_uw = $&ppump_uw"
echo "pbelow_uw = $&pbelow_uw"
echo "pgood_high = $&pg_high"
echo "grants_pump = $&grants_pump"
echo "grants_below = $&grants_below"
.endc
.end
