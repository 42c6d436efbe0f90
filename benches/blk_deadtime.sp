blk_deadtime: ds_nonoverlap + ds_drivers on the switch gates: non-overlap and ground-switch lead, both ranges
* One granted pump from the parked state: GCLK rises at 10 ns (PHI1), falls at 60 ns (PHI2).
* RANGE = 0 first, then RANGE = 1 (alterparam). Thresholds: 50% of VIN for timing (deadtime),
* 10%/90% of VIN for edges. Figures in ns, pJ and nW; suffix _r0 / _r1 = RANGE.
* nonoverlap_p1_to_p2: last phase-1 gate off (G1..G4, G3B, G4B) to first phase-2 gate on;
* nonoverlap_p2_to_p1: last phase-2 gate off to first phase-1 gate on;
* ground_lead: first late gate on (G5, G6, G9, G5B) minus last ground gate on (G7, G8).
.param range=0
* ---- supply: 10 ohm + 100 pF off chip (reference set-up); VIN current measured at the pin
Vsup vsup 0 {vdd}
Rsup vsup vdec 10
Cdec vdec 0 100p
Vpin vdec vin 0
* ---- rails of the switch terminals (not counted in the drive energy)
Vsw vsw 0 {vdd}
Vout vout 0 {0.45+0.15*range}
Vmid vmid 0 {0.5*(0.45+0.15*range)}
* ---- RANGE static, through 1 kohm; GCLK: one granted pump, 1 ns edges through 100 ohm
Vrng rsrc 0 {range*vdd}
Rrng rsrc rng 1k
Vgc gsrc 0 pulse(0 {vdd} 10n 1n 1n 49n 200n)
Rgc gsrc gclk 100
* ---- the blocks
Xno vin 0 gclk phi1 phi2 ds_nonoverlap
Xdrv vin 0 phi1 phi2 rng g1 g2 g3 g4 g5 g6 g7 g8 g9 g3b g4b g5b ds_drivers
* ---- switch gates as in ds_power_stage (sg13_lv, L = 0.13 um), terminals on plausible rails
XS1  vsw  g1  vsw  vsw sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XS2  vsw  g2  vsw  vsw sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XS3n vout g3  vout 0   sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XS4n vout g4  vout 0   sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XS3p vout g3b vout vsw sg13_lv_pmos w=48u l=0.13u ng=24 ad=8.16p as=8.16p pd=52.1u ps=52.1u
XS4p vout g4b vout vsw sg13_lv_pmos w=48u l=0.13u ng=24 ad=8.16p as=8.16p pd=52.1u ps=52.1u
XS5n vout g5  vout 0   sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XS5p vout g5b vout vsw sg13_lv_pmos w=32u l=0.13u ng=16 ad=5.44p as=5.44p pd=34.7u ps=34.7u
XS6  vout g6  vout 0   sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XS7  0    g7  0    0   sg13_lv_nmos w=8u  l=0.13u ng=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XS8  0    g8  0    0   sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XS9  vmid g9  vmid 0   sg13_lv_nmos w=10u l=0.13u ng=5 ad=1.7p as=1.7p pd=10.9u ps=10.9u
* ---- gate wiring from the drivers to the switches: ~5 fF each (estimate, as in ds_drivers)
Cw1 g1 0 5f
Cw2 g2 0 5f
Cw3 g3 0 5f
Cw4 g4 0 5f
Cw3b g3b 0 5f
Cw4b g4b 0 5f
Cw5 g5 0 5f
Cw5b g5b 0 5f
Cw6 g6 0 5f
Cw7 g7 0 5f
Cw8 g8 0 5f
Cw9 g9 0 5f
.options method=gear reltol=1e-4
.csparam vdd={vdd}
.save v(gclk) v(phi1) v(phi2) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g3b) v(g4b) v(g5b) v(vin) i(vpin)

.control
let h = vdd/2
let lo = 0.1*vdd
let hi = 0.9*vdd
* ======== RANGE = 0 ========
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
let noa_r0 = (min(min(min(on_g7_r0,on_g8_r0),on_g5_r0),on_g6_r0) - max(max(max(off_g1_r0,off_g2_r0),off_g3_r0),off_g4_r0))*1e9
let nob_r0 = (min(min(min(on_g1_r0,on_g2_r0),on_g3_r0),on_g4_r0) - max(max(max(off_g7_r0,off_g8_r0),off_g5_r0),off_g6_r0))*1e9
let nophia_r0 = (tp2r_r0 - tp1f_r0)*1e9
let nophib_r0 = (tp1r_r0 - tp2f_r0)*1e9
let lead_r0 = (min(on_g5_r0,on_g6_r0) - max(on_g7_r0,on_g8_r0))*1e9
let skew1_r0 = (max(max(max(on_g1_r0,on_g2_r0),on_g3_r0),on_g4_r0) - min(min(min(on_g1_r0,on_g2_r0),on_g3_r0),on_g4_r0))*1e9
let skewl_r0 = (max(on_g5_r0,on_g6_r0) - min(on_g5_r0,on_g6_r0))*1e9
let dly1_r0 = (max(max(max(on_g1_r0,on_g2_r0),on_g3_r0),on_g4_r0) - tgr_r0)*1e9
let dly2_r0 = (min(min(min(on_g7_r0,on_g8_r0),on_g5_r0),on_g6_r0) - tgf_r0)*1e9
echo "nonoverlap_p1_to_p2_r0_ns = $&noa_r0"
echo "nonoverlap_p2_to_p1_r0_ns = $&nob_r0"
echo "nonoverlap_phi_fall1_r0_ns = $&nophia_r0"
echo "nonoverlap_phi_fall2_r0_ns = $&nophib_r0"
echo "ground_lead_r0_ns = $&lead_r0"
echo "phase1_on_skew_r0_ns = $&skew1_r0"
echo "phase2_late_on_skew_r0_ns = $&skewl_r0"
echo "gclk_rise_to_phase1_on_r0_ns = $&dly1_r0"
echo "gclk_fall_to_phase2_on_r0_ns = $&dly2_r0"
* ======== RANGE = 1 ========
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
let noa_r1 = (min(min(min(on_g8_r1,on_g5_r1),on_g9_r1),on_g5b_r1) - max(max(max(max(max(off_g1_r1,off_g2_r1),off_g3_r1),off_g4_r1),off_g3b_r1),off_g4b_r1))*1e9
let nob_r1 = (min(min(min(min(min(on_g1_r1,on_g2_r1),on_g3_r1),on_g4_r1),on_g3b_r1),on_g4b_r1) - max(max(max(off_g8_r1,off_g5_r1),off_g9_r1),off_g5b_r1))*1e9
let nophia_r1 = (tp2r_r1 - tp1f_r1)*1e9
let nophib_r1 = (tp1r_r1 - tp2f_r1)*1e9
let lead_r1 = (min(min(on_g5_r1,on_g9_r1),on_g5b_r1) - on_g8_r1)*1e9
let skew1_r1 = (max(max(max(max(max(on_g1_r1,on_g2_r1),on_g3_r1),on_g4_r1),on_g3b_r1),on_g4b_r1) - min(min(min(min(min(on_g1_r1,on_g2_r1),on_g3_r1),on_g4_r1),on_g3b_r1),on_g4b_r1))*1e9
let skewl_r1 = (max(max(on_g5_r1,on_g9_r1),on_g5b_r1) - min(min(on_g5_r1,on_g9_r1),on_g5b_r1))*1e9
let dly1_r1 = (max(max(max(max(max(on_g1_r1,on_g2_r1),on_g3_r1),on_g4_r1),on_g3b_r1),on_g4b_r1) - tgr_r1)*1e9
let dly2_r1 = (min(min(min(on_g8_r1,on_g5_r1),on_g9_r1),on_g5b_r1) - tgf_r1)*1e9
echo "nonoverlap_p1_to_p2_r1_ns = $&noa_r1"
echo "nonoverlap_p2_to_p1_r1_ns = $&nob_r1"
echo "nonoverlap_phi_fall1_r1_ns = $&nophia_r1"
echo "nonoverlap_phi_fall2_r1_ns = $&nophib_r1"
echo "ground_lead_r1_ns = $&lead_r1"
echo "phase1_on_skew_r1_ns = $&skew1_r1"
echo "phase2_late_on_skew_r1_ns = $&skewl_r1"
echo "gclk_rise_to_phase1_on_r1_ns = $&dly1_r1"
echo "gclk_fall_to_phase2_on_r1_ns = $&dly2_r1"
.endc
.end
