* comp: ds_comparator offset through the real ds_divider (sign-off bench)
* VOUT (through 100 ohm into 700 pF, the output capacitor) ramps down slowly so that FB falls
* through VREF: from FB = VREF + 12 mV to VREF - 12 mV at 0.5 mV a clock cycle (1 mV every
* 2 cycles), after 0.5 us at the start value. VREF 0.30 V through 10 kohm; CLK 10 MHz, 1 ns
* edges through 100 ohm; VIN 10 ohm + 100 pF; BELOW drives an sg13g2_inv_1 (the controller).
* offset_mv = V(FB) - V(INP) at the flip of BELOW (FB crossing VREF from above), signed, in mV:
* the mean of V(FB)-V(INP) sampled just before the deciding CLK falling edge and just before
* the edge before it (the last that still read "above"); resolution +/-0.25 mV.
* An ideal comparator prints 0; a positive value means BELOW rises while FB is still above VREF.
* offset_vout_mv = offset_mv divided by the tap ratio: the same offset referred to VOUT, where
* the mean output sees it (x1.47 at the 0.45 V tap, x1.98 at the 0.60 V tap; second review,
* case 1). vset picks the tap (the comparator_offset row runs at the default, 0.45 V).
.param vset=0.45
.param range={vset > 0.5 ? 1 : 0}
.param rtap={range > 0.5 ? 43/85 : 58/85}
.csparam rtap={rtap}
.param fbhi=0.312 fblo=0.288
.param tr0=0.5u
.param trmp={(fbhi-fblo)/0.5e-3*100n}

VSUP vsup 0 {vdd}
RSUP vsup vin 10
CDEC vin 0 100p
VCK ckg 0 PULSE({vdd} 0 50n 1n 1n 49n 100n)
RCK ckg clk 100
VREFS vrs 0 0.30
RREF vrs inp 10k
VOS vos 0 PWL(0 {fbhi/rtap} {tr0} {fbhi/rtap} {tr0+trmp} {fblo/rtap})
ROS vos vout 100
COUT vout 0 700p
VRNG rngs 0 {range*vdd}
RRNG rngs range 100

XDIV vin 0 vout range fb ds_divider
XDUT vin 0 clk inp fb below ds_comparator
XLD below_b below vin 0 sg13g2_inv_1

.ic v(below)=0 v(xdut.qb)={vdd}
.csparam vdd={vdd}
.save v(clk) v(below) v(fb) v(inp)
* 0.2 ns step: also the largest internal step, short against the regeneration (accuracy
* margin; the non-convergence was cured by trtol = 1 in [spice], docs/failures.md)
.tran 0.2n 6u
.control
run
let hv = vdd/2
meas tran t_flip when v(below)=hv rise=1
let k = floor((t_flip - 50.5e-9)/100e-9)
let ta = 50e-9 + k*100e-9 - 0.5e-9
let tb = ta - 100e-9
meas tran fa find v(fb) at=$&ta
meas tran ia find v(inp) at=$&ta
meas tran fb0 find v(fb) at=$&tb
meas tran ib0 find v(inp) at=$&tb
let ofs = ((fa - ia) + (fb0 - ib0))/2*1e3
echo "offset_mv = $&ofs"
let ofsv = ofs/rtap
echo "offset_vout_mv = $&ofsv"
.endc
.end
