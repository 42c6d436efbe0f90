* main -- Dasher-Step regulating at 20 uA with the RTL controller in the loop: rtl/ds_ctrl.sv
* compiled by Verilator (ngspice vlnggen, `make ctrl`) and co-simulated through d_cosim in
* place of the gate-level ds_ctrl; everything else is ds_top's transistors. The bench as reg
* (initialised state, RST_N low for 3 cycles, 10 us window), figure vout_err_mv.
* ds_top_cosim below is ds_top with the controller instance replaced by the bridges, the
* d_cosim model and a real sg13g2_buf_1 after the output bridge; tests/test_benches.py checks
* that every other line equals ds_top's.
.param vset=0.45 iload=20u
.param rng={vset > 0.5 ? vdd : 0}
.param vc0={vset > 0.5 ? vset/2 : vset}

.model ds_adcb adc_bridge(in_low={0.5*vdd-0.001} in_high={0.5*vdd+0.001} rise_delay=10p fall_delay=10p)
.model ds_dacb dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)
.model ds_ctrl_vl d_cosim simulation="$ROOT/build/ctrl/ds_ctrl_cosim.so" delay=1p
.subckt ds_top_cosim VIN VSS VOUT VREF CLK RST_N RANGE PGOOD
* controller: rtl/ds_ctrl.sv through d_cosim (din = {below, rst_n, clk}, dout = gclk);
* bridge delays 10 ps, the 1 ns analog edges carry the timing; a real buffer drives GCLK
ACTIN [BELOW RST_N CLK] [D_BELOW D_RST_N D_CLK] ds_adcb
ACTRL [D_BELOW D_RST_N D_CLK] [D_GCLK] ds_ctrl_vl
ACOUT [D_GCLK] [GCLK_A] ds_dacb
XGBUF GCLK GCLK_A VIN VSS sg13g2_buf_1
* non-overlapping phases from the gated clock; parked in PHI2
XNOV  VIN VSS GCLK PHI1 PHI2 ds_nonoverlap
* gate decode and tapered drivers
XDRV  VIN VSS PHI1 PHI2 RANGE G1 G2 G3 G4 G5 G6 G7 G8 G9 G3B G4B G5B ds_drivers
* nine switches, CF1, CF2, COUT
XPWR  VIN VOUT VSS G1 G2 G3 G4 G5 G6 G7 G8 G9 G3B G4B G5B ds_power_stage
* compensated feedback divider with a tap for each range
XDIV  VIN VSS VOUT RANGE FB ds_divider
* clocked comparator: BELOW = FB < VREF, decided at the CLK falling edge
XCMP  VIN VSS CLK VREF FB BELOW ds_comparator
* PGOOD is the controller's third step; until then it is held low by a kit tie cell
XPG   PGOOD VIN VSS sg13g2_tielo
* Wire estimates until extraction: PHI1/PHI2 across the driver row (~200 um of Metal2, 30 fF),
* GCLK and BELOW (~150 um, 20 fF), FB from the divider to the comparator (~100 um, 15 fF).
CWP1 PHI1 VSS 30f
CWP2 PHI2 VSS 30f
CWGC GCLK VSS 20f
CWBL BELOW VSS 20f
CWFB FB VSS 15f
.ends ds_top_cosim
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
XDUT vin 0 vout vref clk rst_n range pgood ds_top_cosim
* load: mirror sink set to iload from a 1.2 V bench rail, chain driven at 1 MHz
VBL bl 0 1.2
IREF bl nref {iload}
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
wrdata main.dat vo vi phi1 b1 b2 pin pout
.endc
.end
