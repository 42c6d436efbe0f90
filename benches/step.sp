* step -- Dasher-Step load step: 1 to 40 uA in 10 ns at 4 us, initialised at 1 uA
* (.ic as in reg, no uic; RST_N low for 3 clock cycles), 3 us observed after the step.
* Figures (tools/dsmeas.py): undershoot_mv = VOUT just before the step - minimum after it;
* recovery_us = last time VOUT is outside vset +/- 25 mV in the 3 us after the step, minus
* the step time, 0 if it never leaves; vb_min_mv = lowest B1/B2 over the run.
.param vset=0.45
* load before the step, for the initial VOUT below
.param iload=1u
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
* load: mirror sink stepped 1 -> 40 uA from a 1.2 V bench rail, chain driven at 1 MHz
VBL bl 0 1.2
IREF bl nref pwl(0 1u 4u 1u 4.01u 40u)
VCHS chs 0 pulse(0 {vset} 200n 1n 1n 499n 1u)
RCHS chs chin 100
XLOAD vout nref chin 0 ds_load

* VOUT starts above vset by the droop of the 3 reset cycles (0.3 us of iload on 700 pF),
* so the window opens near vset
.ic v(vout)={vset + iload*0.3u/700p} v(xdut.xpwr.t1)={vset} v(xdut.xpwr.b1)={vset-vc0}
+ v(xdut.xpwr.t2)={vset > 0.5 ? vset/2 : vset} v(xdut.xpwr.b2)=0
* comparator: SR latch holding BELOW low, StrongARM outputs at their reset level
+ v(xdut.below)=0 v(xdut.xcmp.qb)={vdd} v(xdut.xcmp.op)=0 v(xdut.xcmp.on)=0

.control
save v(vout) v(vin) v(xdut.phi1) v(xdut.xpwr.b1) v(xdut.xpwr.b2) i(vsense) i(v.xload.vsnk) i(v.xload.vchn)
* 0.2 ns step: also the largest internal step, short against the comparator's regeneration
* (accuracy margin; the non-convergence was cured by trtol = 1 in [spice], docs/failures.md)
tran 0.2n 7u
let vo = v(vout)
let vi = v(vin)
let phi1 = v(xdut.phi1)
let b1 = v(xdut.xpwr.b1)
let b2 = v(xdut.xpwr.b2)
let pin = v(vin) * i(vsense)
let pout = v(vout) * (i(v.xload.vsnk) + i(v.xload.vchn))
set wr_singlescale
set wr_vecnames
wrdata step.dat vo vi phi1 b1 b2 pin pout
.endc
.end
