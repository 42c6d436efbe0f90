blk_deadtime: non-overlap and ground-switch lead at the power stage's gates, one pump from the parked state, both ranges
.param range=0
.param vo={0.45 + 0.15*range}

* driver supply, current taken at the pin
VSUP vsup 0 {vdd}
RSUP vsup vdec 10
CDEC vdec 0 100p
VPIN vdec vin 0

* power stage rails
VPS vps 0 {vdd}
RPS vps vinp 10
CPS vinp 0 100p
VOUT vout 0 {vo}

* range through 1 kohm, one granted pump: gclk high 10-60 ns
VRNG rsrc 0 {range*vdd}
RRNG rsrc rng 1k
VGC gsrc 0 pulse(0 {vdd} 10n 1n 1n 49n 200n)
RGC gsrc gclk 100

XNO vin 0 gclk phi1 phi2 ds_nonoverlap
XDR vin 0 phi1 phi2 0 rng g1 g2 g3 g4 g5 g6 g7 g8 g9 g3b g4b g5b g9t ds_drivers
XPS vinp vout 0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g3b g4b g5b g9t ds_power_stage

* parked phi2 charge: both capacitors across VOUT (range 0), or stacked with B1 = T2 = VOUT/2
.ic v(xps.t1)={vo} v(xps.b1)={0.5*range*vo} v(xps.t2)={vo*(1 - 0.5*range)} v(xps.b2)=0

.csparam vdd={vdd}
.save v(gclk) v(phi1) v(phi2) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g3b) v(g4b) v(g5b)
+ v(xps.b1) v(xps.b2)

.control
let h = vdd/2

* range 0
tran 5p 100n
meas tran tgr_r0 when v(gclk)=h rise=1
meas tran tgf_r0 when v(gclk)=h fall=1
meas tran tp1r_r0 when v(phi1)=h rise=1
meas tran tp1f_r0 when v(phi1)=h fall=1
meas tran tp2r_r0 when v(phi2)=h rise=1
meas tran tp2f_r0 when v(phi2)=h fall=1
meas tran on_g1_r0 when v(g1)=h fall=1
meas tran off_g1_r0 when v(g1)=h rise=1 td=30n
meas tran on_g2_r0 when v(g2)=h fall=1
meas tran off_g2_r0 when v(g2)=h rise=1 td=30n
meas tran on_g3_r0 when v(g3)=h rise=1
meas tran off_g3_r0 when v(g3)=h fall=1 td=30n
meas tran on_g4_r0 when v(g4)=h rise=1
meas tran off_g4_r0 when v(g4)=h fall=1 td=30n
meas tran off_g7_r0 when v(g7)=h fall=1
meas tran on_g7_r0 when v(g7)=h rise=1 td=30n
meas tran off_g8_r0 when v(g8)=h fall=1
meas tran on_g8_r0 when v(g8)=h rise=1 td=30n
meas tran off_g5_r0 when v(g5)=h fall=1
meas tran on_g5_r0 when v(g5)=h rise=1 td=30n
meas tran off_g6_r0 when v(g6)=h fall=1
meas tran on_g6_r0 when v(g6)=h rise=1 td=30n
meas tran vb1_r0 min v(xps.b1) from=5n to=100n
meas tran vb2_r0 min v(xps.b2) from=5n to=100n
let noa_r0 = (min(min(min(on_g7_r0,on_g8_r0),on_g5_r0),on_g6_r0) - max(max(max(off_g1_r0,off_g2_r0),off_g3_r0),off_g4_r0))*1e9
let nob_r0 = (min(min(min(on_g1_r0,on_g2_r0),on_g3_r0),on_g4_r0) - max(max(max(off_g7_r0,off_g8_r0),off_g5_r0),off_g6_r0))*1e9
let nophia_r0 = (tp2r_r0 - tp1f_r0)*1e9
let nophib_r0 = (tp1r_r0 - tp2f_r0)*1e9
let lead_r0 = (min(on_g5_r0,on_g6_r0) - max(on_g7_r0,on_g8_r0))*1e9
let skew1_r0 = (max(max(max(on_g1_r0,on_g2_r0),on_g3_r0),on_g4_r0) - min(min(min(on_g1_r0,on_g2_r0),on_g3_r0),on_g4_r0))*1e9
let skewl_r0 = (max(on_g5_r0,on_g6_r0) - min(on_g5_r0,on_g6_r0))*1e9
let dly1_r0 = (max(max(max(on_g1_r0,on_g2_r0),on_g3_r0),on_g4_r0) - tgr_r0)*1e9
let dly2_r0 = (min(min(min(on_g7_r0,on_g8_r0),on_g5_r0),on_g6_r0) - tgf_r0)*1e9
let vb_r0 = min(vb1_r0,vb2_r0)*1e3
echo "nonoverlap_p1_to_p2_r0_ns = $&noa_r0"
echo "nonoverlap_p2_to_p1_r0_ns = $&nob_r0"
let nomin_r0 = min(noa_r0, nob_r0)
echo "nonoverlap_ns = $&nomin_r0"
echo "nonoverlap_phi_fall1_r0_ns = $&nophia_r0"
echo "nonoverlap_phi_fall2_r0_ns = $&nophib_r0"
echo "ground_lead_r0_ns = $&lead_r0"
echo "ground_lead_ns = $&lead_r0"
echo "phase1_on_skew_r0_ns = $&skew1_r0"
echo "phase2_late_on_skew_r0_ns = $&skewl_r0"
echo "gclk_rise_to_phase1_on_r0_ns = $&dly1_r0"
echo "gclk_fall_to_phase2_on_r0_ns = $&dly2_r0"
echo "vb_min_r0_mv = $&vb_r0"

* range 1
alterparam range=1
reset
tran 5p 100n
meas tran tgr_r1 when v(gclk)=h rise=1
meas tran tgf_r1 when v(gclk)=h fall=1
meas tran tp1r_r1 when v(phi1)=h rise=1
meas tran tp1f_r1 when v(phi1)=h fall=1
meas tran tp2r_r1 when v(phi2)=h rise=1
meas tran tp2f_r1 when v(phi2)=h fall=1
meas tran on_g1_r1 when v(g1)=h fall=1
meas tran off_g1_r1 when v(g1)=h rise=1 td=30n
meas tran on_g2_r1 when v(g2)=h fall=1
meas tran off_g2_r1 when v(g2)=h rise=1 td=30n
meas tran on_g3_r1 when v(g3)=h rise=1
meas tran off_g3_r1 when v(g3)=h fall=1 td=30n
meas tran on_g4_r1 when v(g4)=h rise=1
meas tran off_g4_r1 when v(g4)=h fall=1 td=30n
meas tran on_g3b_r1 when v(g3b)=h fall=1
meas tran off_g3b_r1 when v(g3b)=h rise=1 td=30n
meas tran on_g4b_r1 when v(g4b)=h fall=1
meas tran off_g4b_r1 when v(g4b)=h rise=1 td=30n
meas tran off_g8_r1 when v(g8)=h fall=1
meas tran on_g8_r1 when v(g8)=h rise=1 td=30n
meas tran off_g5_r1 when v(g5)=h fall=1
meas tran on_g5_r1 when v(g5)=h rise=1 td=30n
meas tran off_g9_r1 when v(g9)=h fall=1
meas tran on_g9_r1 when v(g9)=h rise=1 td=30n
meas tran off_g5b_r1 when v(g5b)=h rise=1
meas tran on_g5b_r1 when v(g5b)=h fall=1 td=30n
meas tran vb1_r1 min v(xps.b1) from=5n to=100n
meas tran vb2_r1 min v(xps.b2) from=5n to=100n
let noa_r1 = (min(min(min(on_g8_r1,on_g5_r1),on_g9_r1),on_g5b_r1) - max(max(max(max(max(off_g1_r1,off_g2_r1),off_g3_r1),off_g4_r1),off_g3b_r1),off_g4b_r1))*1e9
let nob_r1 = (min(min(min(min(min(on_g1_r1,on_g2_r1),on_g3_r1),on_g4_r1),on_g3b_r1),on_g4b_r1) - max(max(max(off_g8_r1,off_g5_r1),off_g9_r1),off_g5b_r1))*1e9
let nophia_r1 = (tp2r_r1 - tp1f_r1)*1e9
let nophib_r1 = (tp1r_r1 - tp2f_r1)*1e9
let lead_r1 = (min(min(on_g5_r1,on_g9_r1),on_g5b_r1) - on_g8_r1)*1e9
let skew1_r1 = (max(max(max(max(max(on_g1_r1,on_g2_r1),on_g3_r1),on_g4_r1),on_g3b_r1),on_g4b_r1) - min(min(min(min(min(on_g1_r1,on_g2_r1),on_g3_r1),on_g4_r1),on_g3b_r1),on_g4b_r1))*1e9
let skewl_r1 = (max(max(on_g5_r1,on_g9_r1),on_g5b_r1) - min(min(on_g5_r1,on_g9_r1),on_g5b_r1))*1e9
let dly1_r1 = (max(max(max(max(max(on_g1_r1,on_g2_r1),on_g3_r1),on_g4_r1),on_g3b_r1),on_g4b_r1) - tgr_r1)*1e9
let dly2_r1 = (min(min(min(on_g8_r1,on_g5_r1),on_g9_r1),on_g5b_r1) - tgf_r1)*1e9
let vb_r1 = min(vb1_r1,vb2_r1)*1e3
echo "nonoverlap_p1_to_p2_r1_ns = $&noa_r1"
echo "nonoverlap_p2_to_p1_r1_ns = $&nob_r1"
let nomin_r1 = min(noa_r1, nob_r1)
echo "nonoverlap_ns = $&nomin_r1"
echo "nonoverlap_phi_fall1_r1_ns = $&nophia_r1"
echo "nonoverlap_phi_fall2_r1_ns = $&nophib_r1"
echo "ground_lead_r1_ns = $&lead_r1"
echo "ground_lead_ns = $&lead_r1"
echo "phase1_on_skew_r1_ns = $&skew1_r1"
echo "phase2_late_on_skew_r1_ns = $&skewl_r1"
echo "gclk_rise_to_phase1_on_r1_ns = $&dly1_r1"
echo "gclk_fall_to_phase2_on_r1_ns = $&dly2_r1"
echo "vb_min_r1_mv = $&vb_r1"
.endc
.end
