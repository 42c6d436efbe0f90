* startup -- Dasher-Step start-up: VIN ramps 0 -> 1.08 V in 1 us (at every corner, as the
* specification sets), the clock starts and RST_N is released at 1 us, 40 uA load, 22 us run.
* Everything starts discharged (the operating point at VIN = 0).
* Figures (tools/dsmeas.py): settle_us = time from the start of the ramp after which VOUT
* stays inside vset +/- 25 mV to the end of the run; vb_min_mv = lowest B1/B2 over the run.
.param vset=0.45 iload=40u
.param vramp=1.08
.include $ROOT/cells/ds_top.spice
.include $ROOT/benches/load.inc

* supply: 10 ohm source impedance, 100 pF off-chip decoupling at the VIN pin. The current
* sense sits at the source, ahead of the 10 ohm; the decoupling capacitor's current averages
* out over whole pump cycles, and input power is taken at the pin voltage:
* pin = v(vin) * i(vsense).
VSUP vsrc0 0 pwl(0 0 1u {vramp})
VSENSE vsrc0 vsrc 0
RSRC vsrc vin 10
CDEC vin 0 100p
* reference through 10 kohm; clock and reset with 1 ns edges through 100 ohm; static range
VREFS vrefs 0 0.3
RREF vrefs vref 10k
VCLKS clks 0 pulse(0 {vramp} 1.05u 1n 1n 49n 100n)
RCLK clks clk 100
VRSTS rsts 0 pwl(0 0 1u 0 1.001u {vramp})
RRST rsts rst_n 100
VRNGS rngs 0 pwl(0 0 1u {vset > 0.5 ? vramp : 0})
RRNG rngs range 100
XDUT vin 0 vout vref clk rst_n range pgood ds_top
* load: mirror sink set to iload from a 1.2 V bench rail, chain driven at 1 MHz
VBL bl 0 1.2
IREF bl nref pwl(0 0 1u {iload})
VCHS chs 0 pulse(0 {vset} 1.2u 1n 1n 499n 1u)
RCHS chs chin 100
XLOAD vout nref chin 0 ds_load


.control
save v(vout) v(vin) v(xdut.phi1) v(xdut.xpwr.b1) v(xdut.xpwr.b2) i(vsense) i(v.xload.vsnk) i(v.xload.vchn)
* 0.2 ns step: also the largest internal step, short against the comparator's regeneration
* (accuracy margin; the non-convergence was cured by trtol = 1 in [spice], docs/failures.md)
tran 0.2n 22u
let vo = v(vout)
let vi = v(vin)
let phi1 = v(xdut.phi1)
let b1 = v(xdut.xpwr.b1)
let b2 = v(xdut.xpwr.b2)
let pin = v(vin) * i(vsense)
let pout = v(vout) * (i(v.xload.vsnk) + i(v.xload.vchn))
set wr_singlescale
set wr_vecnames
wrdata startup.dat vo vi phi1 b1 b2 pin pout
.endc
.end
