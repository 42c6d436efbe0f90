* blk_ctrl_gate: the gate-level ds_ctrl at transistor level, grants, every cycle sampled, and power at 10 MHz
* BELOW changes 3 ns after each CLK fall, as the SR latch does; cycle k = 0..59:
*   k 0-3   1 1 0 1                            in reset: no grant
*   k 4-19  1 0 1 1 0 0 1 0 1 1 1 0 0 1 0 1    one GCLK pulse in the next CLK high for each 1
*   k 20-38 0                                  every low phase sampled, no grant (pidle_uw
*                                              over 31-38)
*   k 39-59 1 (pgrant_uw)                      decided in low phase 39, a sampled one; PGOOD
*                                              falls at the 8th

.options method=gear reltol=1e-4 klu
.csparam vdd={vdd}

* supply at the pin
vsup vsrc 0 {vdd}
rsup vsrc vinp 10
csup vinp 0 100p
vsense vinp vin 0

* clock, reset and the comparator's decision, each through 100 ohm
vclk clks 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
rclk clks clk 100
vrst rsts 0 pwl(0 0 320n 0 321n {vdd})
rrst rsts rst_n 100
vbel bels 0 pwl(0 0 103n 0 104n {vdd} 303n {vdd} 304n 0 403n 0 404n {vdd} 603n {vdd} 604n 0
+ 703n 0 704n {vdd} 903n {vdd} 904n 0 1103n 0 1104n {vdd} 1203n {vdd} 1204n 0 1303n 0 1304n {vdd}
+ 1603n {vdd} 1604n 0 1803n 0 1804n {vdd} 1903n {vdd} 1904n 0 2003n 0 2004n {vdd} 2103n {vdd}
+ 2104n 0 4003n 0 4004n {vdd})
rbel bels below 100

xdut vin 0 clk rst_n below gclk pgood cmpclk ds_ctrl

* load: the next stage's input on a supply of its own, and estimated wire
vld vld 0 {vdd}
xld gclk_o gclk vld 0 sg13g2_buf_1
cwire gclk 0 5f
cpg pgood 0 20f
ccwire cmpclk 0 20f
* the comparator's clock input: tail gate 0.65 x 1 um and the two reset devices
ccmp cmpclk 0 15f

.control
save v(gclk) v(clk) v(pgood) v(cmpclk) v(vinp) i(vsense)
* 6120 ns: stop before cycle 60's grant (BELOW stays 1 after the pattern). Step cap 0.25 ns: at
* slow, 0.5 ns stopped with 'timestep too small' at BELOW's edge at 4003 ns.
tran 0.25n 6120n

* power at the VIN pin over whole clock cycles
let pin = v(vinp)*i(vsense)
meas tran pin_idle avg pin from=3150n to=3950n
meas tran pin_grant avg pin from=4250n to=6050n
let pidle = pin_idle*1e6
let pgrant = pin_grant*1e6
echo "pidle_uw = $&pidle"
echo "pgrant_uw = $&pgrant"

* CLK rise to GCLK rise of the first grant (cycle 4, CLK rise at 550 ns), and to CMPCLK's rise
let half = 0.5*vdd
meas tran tclk_c4 when v(clk)=$&half rise=6
meas tran tgclk_c4 when v(gclk)=$&half rise=1
meas tran tcmp_c4 when v(cmpclk)=$&half rise=6
let dly = (tgclk_c4 - tclk_c4)*1e9
let cdly = (tcmp_c4 - tclk_c4)*1e9
echo "gclk_delay_ns = $&dly"
echo "cmpclk_delay_ns = $&cdly"

* rising edges of GCLK on the simulator's own time points (a glitch has several)
let g = v(gclk) gt vdd/2
let n = length(g)
let gp = g[1,n-1]
let gq = g[0,n-2]
let rise = (gp - gq) gt 0.5
let edges = mean(rise)*length(rise)
set nedges = "$&edges"

* PGOOD low before k = 5's CLK rise (650 ns), high from it to k = 46's (4750 ns), where the
* 8th below in a row is decided, and low from then to the end
meas tran pg_before find v(pgood) at=640n
meas tran pg_high_min min v(pgood) from=700n to=4740n
meas tran pg_low_max max v(pgood) from=4800n to=6120n
let pg_errs = (pg_before gt half) + (pg_high_min lt half) + (pg_low_max gt half)
echo "pgood_errors = $&pg_errs"

* CMPCLK edges on the simulator's own time points, as for GCLK below: one fall in each
* low phase (60 up to 6090 ns) and never a short pulse
let cg = v(cmpclk) gt vdd/2
let cn = length(cg)
let cgp = cg[1,cn-1]
let cgq = cg[0,cn-2]
let cfall = (cgq - cgp) gt 0.5
let tcut = time[1,cn-1] lt 6090e-9
let cfalls = mean(cfall*tcut)*length(cfall)
set ncfalls = "$&cfalls"

* GCLK in the middle of each CLK high (175 ns + k*100 ns) against the pattern
linearize v(gclk) v(cmpclk)
let tstep = time[1] - time[0]
compose expv values 0 0 0 0 1 0 1 1 0 0 1 0 1 1 1 0 0 1 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let nexp = mean(expv)*length(expv)
let gs = v(gclk) gt vdd/2
let bad = 0
let k = 0
while k < 60
  let idx = floor((175e-9 + k*100e-9)/tstep + 0.5)
  let s = gs[$&idx]
  if s ne expv[k]
    let bad = bad + 1
  end
  let k = k + 1
end
let edges = $nedges
let errs = bad + abs(edges - nexp)
echo "grant_pulses = $&edges"
echo "grant_expected = $&nexp"
echo "sample_errors = $&bad"
echo "gate_errors = $&errs"

* CMPCLK in the middle of each CLK low (125 ns + k*100 ns): low in every one, since every
* cycle is sampled
compose skipv values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let nsampled = length(skipv) - mean(skipv)*length(skipv)
let cs = v(cmpclk) gt vdd/2
let cbad = 0
let k = 0
while k < 60
  let idx = floor((125e-9 + k*100e-9)/tstep + 0.5)
  let s = cs[$&idx]
  if s ne skipv[k]
    let cbad = cbad + 1
  end
  let k = k + 1
end
let cfalls = $ncfalls
let cerrs = cbad + abs(cfalls - nsampled)
echo "cmpclk_falls = $&cfalls"
echo "cmpclk_falls_expected = $&nsampled"
echo "cmpclk_errors = $&cerrs"

.endc
.end
