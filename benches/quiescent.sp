* quiescent -- Dasher-Step quiescent input power: sink off, chain static (input held low),
* from an initialised state, transient (never .op).
* Figures (tools/dsmeas.py): pin_uw = mean input power at the VIN pin over 0.3-10.3 us;
* pumps = phi1 rising edges in that window.
.param vset=0.45 iload=0
.param rng={vset > 0.5 ? vdd : 0}
.param vc0={vset > 0.5 ? vset/2 : vset}
.include $ROOT/cells/ds_top.spice
.include $ROOT/benches/load.inc

* supply: 10 ohm source impedance, 100 pF off-chip decoupling at the VIN pin. The current
* sense sits at the source, ahead of the 10 ohm; the decoupling capacitor's current averages
* out over whole pump cycles, and input power is taken at the pin voltage:
* pin = v(vin) * i(vsense).
VSUP vsrc0 0 {vdd}
VSENSE vsrc0 vsrc 0
RSRC vsrc vin 10
CDEC vin 0 100p
* reference through 10 kohm; clock and reset with 1 ns edges through 100 ohm; static range
VREFS vrefs 0 0.3
RREF vrefs vref 10k
VCLKS clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
RCLK clks clk 100
VRSTS rsts 0 pwl(0 0 275n 0 276n {vdd})
RRST rsts rst_n 100
VRNGS rngs 0 {rng}
RRNG rngs range 100
XDUT vin 0 vout vref clk rst_n range pgood ds_top
* load: mirror sink off (no reference current), chain static
VBL bl 0 1.2
RREF0 nref 0 1meg
VCHS chs 0 0
RCHS chs chin 100
XLOAD vout nref chin 0 ds_load

* VOUT starts 15 mV below vset, under the trip of either tap, so the window (0.3-10.3 us)
* holds one whole keep-alive pump. With only the divider and leakage on VOUT the next pump
* is tens of us away, so the figure is an upper bound: it counts one pump in 10 us.
.ic v(vout)={vset - 15m} v(xdut.xpwr.t1)={vset} v(xdut.xpwr.b1)={vset-vc0}
+ v(xdut.xpwr.t2)={vset > 0.5 ? vset/2 : vset} v(xdut.xpwr.b2)=0
* comparator: SR latch holding BELOW low, StrongARM outputs at their reset level
+ v(xdut.below)=0 v(xdut.xcmp.qb)={vdd} v(xdut.xcmp.op)=0 v(xdut.xcmp.on)=0

.control
save v(vout) v(vin) v(xdut.phi1) v(xdut.xpwr.b1) v(xdut.xpwr.b2) i(vsense) i(v.xload.vsnk) i(v.xload.vchn)
* 0.2 ns step: also the largest internal step, short against the comparator's regeneration
* (accuracy margin; the non-convergence was cured by trtol = 1 in [spice], docs/failures.md)
tran 0.2n 10.3u
let vo = v(vout)
let vi = v(vin)
let phi1 = v(xdut.phi1)
let b1 = v(xdut.xpwr.b1)
let b2 = v(xdut.xpwr.b2)
let pin = v(vin) * i(vsense)
let pout = v(vout) * (i(v.xload.vsnk) + i(v.xload.vchn))
set wr_singlescale
set wr_vecnames
wrdata quiescent.dat vo vi phi1 b1 b2 pin pout
.endc
.end
