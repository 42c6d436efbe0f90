* lead: the ground switches' gates G7/G8 against the late gates G5, G6, G9, G5B at the onset of
* phi2, one pump from the parked state, drawn drivers on the power stage, both ranges
.param range=0
.param vo={0.45 + 0.15*range}
.param tph=10n tper=200n

* driver supply; power stage rails; range through 1 kohm
VSUP vsup 0 {vdd}
RSUP vsup vin 10
CDEC vin 0 100p
VPS vps 0 {vdd}
RPS vps vinp 10
CPS vinp 0 100p
VOUT vout 0 {vo}
VRNG rsrc 0 {range*vdd}
RRNG rsrc rng 1k
.include $ROOT/benches/phases.inc

XDR vin 0 phi1 phi2 0 rng g1 g2 g3 g4 g5 g6 g7 g8 g9 g3b g4b g5b g9t ds_drivers
XPS vinp vout 0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g3b g4b g5b g9t ds_power_stage
* parked phi2 charge: both capacitors across VOUT, or stacked with B1 = T2 = VOUT/2
.ic v(xps.t1)={vo} v(xps.b1)={0.5*range*vo} v(xps.t2)={vo*(1 - 0.5*range)} v(xps.b2)=0

.csparam vdd={vdd}
.save v(g5) v(g6) v(g7) v(g8) v(g9) v(g5b) v(xps.b1) v(xps.b2)
.control
let h = vdd/2
tran 5p 80n
meas tran g7_r0 when v(g7)=h rise=1 td=30n
meas tran g8_r0 when v(g8)=h rise=1 td=30n
meas tran g5_r0 when v(g5)=h rise=1 td=30n
meas tran g6_r0 when v(g6)=h rise=1 td=30n
meas tran b1_r0 min v(xps.b1) from=5n to=80n
meas tran b2_r0 min v(xps.b2) from=5n to=80n
let lead_r0 = (min(g5_r0, g6_r0) - max(g7_r0, g8_r0))*1e9
let vb_r0 = min(b1_r0, b2_r0)*1e3
echo "ground_lead_ns = $&lead_r0"
echo "vb_min_r0_mv = $&vb_r0"

alterparam range=1
reset
tran 5p 80n
meas tran g8_r1 when v(g8)=h rise=1 td=30n
meas tran g5_r1 when v(g5)=h rise=1 td=30n
meas tran g9_r1 when v(g9)=h rise=1 td=30n
meas tran g5b_r1 when v(g5b)=h fall=1 td=30n
meas tran b1_r1 min v(xps.b1) from=5n to=80n
meas tran b2_r1 min v(xps.b2) from=5n to=80n
let lead_r1 = (min(min(g5_r1, g9_r1), g5b_r1) - g8_r1)*1e9
let vb_r1 = min(b1_r1, b2_r1)*1e3
echo "ground_lead_ns = $&lead_r1"
echo "vb_min_r1_mv = $&vb_r1"
.endc
.end
