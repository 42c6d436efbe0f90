* ctrl: ds_ctrl's power with the flag high: idle, a pump every nine cycles, always below
* BELOW changes 3 ns after each CLK fall and is decided at the next CLK rise. Reset ends at
* 320 ns and the decision at 500 ns, above, raises PGOOD. Above from there: every cycle is
* sampled and nothing is clocked but the step clock's gate and CMPCLK (pidle_uw over
* 650-1250 ns). From 1300 ns a decision of below every nine cycles grants a pump; each first
* sample after the skip reads above, so k climbs to three by the third pump. From 4000 ns
* BELOW stays high through the three skipped cycles after each grant, as the comparator's
* latch holds it: a pump every nine cycles with k = 3, as at 20 uA, typical, 0.45 V
* (ppump_uw over 3950-5750 ns, two periods). From 5800 ns every decision is below: k falls to
* zero and the stage is granted every cycle (pbelow_uw over 7350-8350 ns). The run ends at
* 8400 ns.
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
+ 4003n 0 4004n {vdd} 4396n {vdd} 4397n 0
+ 4903n 0 4904n {vdd} 5296n {vdd} 5297n 0
+ 5803n 0 5804n {vdd})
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
tran 0.5n 8400n
let p = -i(vsup)*vdd
meas tran p_idle avg p from=650n to=1250n
meas tran p_pump avg p from=3950n to=5750n
meas tran p_below avg p from=7350n to=8350n
meas tran pg_min min v(pgood) from=800n to=5750n
* grants in the pump window (two expected) and in the always-below window (ten expected)
meas tran g_pump integ v(gclk) from=3950n to=5750n
meas tran g_below integ v(gclk) from=7350n to=8350n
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
