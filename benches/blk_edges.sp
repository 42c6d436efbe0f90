blk_edges: ds_nonoverlap + ds_drivers on the switch gates: 10-90% gate edges and energy per pump, both ranges
* One granted pump from the parked state: GCLK rises at 10 ns (PHI1), falls at 60 ns (PHI2).
* RANGE = 0 first, then RANGE = 1 (alterparam). Thresholds: 50% of VIN for timing (deadtime),
* 10%/90% of VIN for edges. Figures in ns, pJ and nW; suffix _r0 / _r1 = RANGE.
* energy_per_pump: integral of VIN(pin) * I(pin) over 5..95 ns (whole pump and back to
* parked), switch gate charge included; static_power: mean over 90..100 ns (parked).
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
meas tran r10_g1_r0 when v(g1)=lo rise=1
meas tran r90_g1_r0 when v(g1)=hi rise=1
meas tran f90_g1_r0 when v(g1)=hi fall=1
meas tran f10_g1_r0 when v(g1)=lo fall=1
let er_g1_r0 = (r90_g1_r0 - r10_g1_r0)*1e9
let ef_g1_r0 = (f10_g1_r0 - f90_g1_r0)*1e9
echo "rise_g1_r0_ns = $&er_g1_r0"
echo "fall_g1_r0_ns = $&ef_g1_r0"
meas tran r10_g2_r0 when v(g2)=lo rise=1
meas tran r90_g2_r0 when v(g2)=hi rise=1
meas tran f90_g2_r0 when v(g2)=hi fall=1
meas tran f10_g2_r0 when v(g2)=lo fall=1
let er_g2_r0 = (r90_g2_r0 - r10_g2_r0)*1e9
let ef_g2_r0 = (f10_g2_r0 - f90_g2_r0)*1e9
echo "rise_g2_r0_ns = $&er_g2_r0"
echo "fall_g2_r0_ns = $&ef_g2_r0"
meas tran r10_g3_r0 when v(g3)=lo rise=1
meas tran r90_g3_r0 when v(g3)=hi rise=1
meas tran f90_g3_r0 when v(g3)=hi fall=1
meas tran f10_g3_r0 when v(g3)=lo fall=1
let er_g3_r0 = (r90_g3_r0 - r10_g3_r0)*1e9
let ef_g3_r0 = (f10_g3_r0 - f90_g3_r0)*1e9
echo "rise_g3_r0_ns = $&er_g3_r0"
echo "fall_g3_r0_ns = $&ef_g3_r0"
meas tran r10_g4_r0 when v(g4)=lo rise=1
meas tran r90_g4_r0 when v(g4)=hi rise=1
meas tran f90_g4_r0 when v(g4)=hi fall=1
meas tran f10_g4_r0 when v(g4)=lo fall=1
let er_g4_r0 = (r90_g4_r0 - r10_g4_r0)*1e9
let ef_g4_r0 = (f10_g4_r0 - f90_g4_r0)*1e9
echo "rise_g4_r0_ns = $&er_g4_r0"
echo "fall_g4_r0_ns = $&ef_g4_r0"
meas tran r10_g7_r0 when v(g7)=lo rise=1
meas tran r90_g7_r0 when v(g7)=hi rise=1
meas tran f90_g7_r0 when v(g7)=hi fall=1
meas tran f10_g7_r0 when v(g7)=lo fall=1
let er_g7_r0 = (r90_g7_r0 - r10_g7_r0)*1e9
let ef_g7_r0 = (f10_g7_r0 - f90_g7_r0)*1e9
echo "rise_g7_r0_ns = $&er_g7_r0"
echo "fall_g7_r0_ns = $&ef_g7_r0"
meas tran r10_g8_r0 when v(g8)=lo rise=1
meas tran r90_g8_r0 when v(g8)=hi rise=1
meas tran f90_g8_r0 when v(g8)=hi fall=1
meas tran f10_g8_r0 when v(g8)=lo fall=1
let er_g8_r0 = (r90_g8_r0 - r10_g8_r0)*1e9
let ef_g8_r0 = (f10_g8_r0 - f90_g8_r0)*1e9
echo "rise_g8_r0_ns = $&er_g8_r0"
echo "fall_g8_r0_ns = $&ef_g8_r0"
meas tran r10_g5_r0 when v(g5)=lo rise=1
meas tran r90_g5_r0 when v(g5)=hi rise=1
meas tran f90_g5_r0 when v(g5)=hi fall=1
meas tran f10_g5_r0 when v(g5)=lo fall=1
let er_g5_r0 = (r90_g5_r0 - r10_g5_r0)*1e9
let ef_g5_r0 = (f10_g5_r0 - f90_g5_r0)*1e9
echo "rise_g5_r0_ns = $&er_g5_r0"
echo "fall_g5_r0_ns = $&ef_g5_r0"
meas tran r10_g6_r0 when v(g6)=lo rise=1
meas tran r90_g6_r0 when v(g6)=hi rise=1
meas tran f90_g6_r0 when v(g6)=hi fall=1
meas tran f10_g6_r0 when v(g6)=lo fall=1
let er_g6_r0 = (r90_g6_r0 - r10_g6_r0)*1e9
let ef_g6_r0 = (f10_g6_r0 - f90_g6_r0)*1e9
echo "rise_g6_r0_ns = $&er_g6_r0"
echo "fall_g6_r0_ns = $&ef_g6_r0"
let emax_r0 = er_g1_r0
let emax_r0 = max(emax_r0,er_g2_r0)
let emax_r0 = max(emax_r0,er_g3_r0)
let emax_r0 = max(emax_r0,er_g4_r0)
let emax_r0 = max(emax_r0,er_g7_r0)
let emax_r0 = max(emax_r0,er_g8_r0)
let emax_r0 = max(emax_r0,er_g5_r0)
let emax_r0 = max(emax_r0,er_g6_r0)
let emax_r0 = max(emax_r0,ef_g1_r0)
let emax_r0 = max(emax_r0,ef_g2_r0)
let emax_r0 = max(emax_r0,ef_g3_r0)
let emax_r0 = max(emax_r0,ef_g4_r0)
let emax_r0 = max(emax_r0,ef_g7_r0)
let emax_r0 = max(emax_r0,ef_g8_r0)
let emax_r0 = max(emax_r0,ef_g5_r0)
let emax_r0 = max(emax_r0,ef_g6_r0)
echo "edge_max_r0_ns = $&emax_r0"
let pin_r0 = v(vin)*i(vpin)
meas tran e_r0 integ pin_r0 from=5n to=95n
meas tran pl_r0 avg pin_r0 from=90n to=100n
let epj_r0 = e_r0*1e12
let lk_r0 = pl_r0*1e9
echo "energy_per_pump_r0_pj = $&epj_r0"
echo "static_power_r0_nw = $&lk_r0"
let pw_r0 = e_r0*1.5e6*1e6
echo "drive_power_1p5mhz_r0_uw = $&pw_r0"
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
meas tran r10_g1_r1 when v(g1)=lo rise=1
meas tran r90_g1_r1 when v(g1)=hi rise=1
meas tran f90_g1_r1 when v(g1)=hi fall=1
meas tran f10_g1_r1 when v(g1)=lo fall=1
let er_g1_r1 = (r90_g1_r1 - r10_g1_r1)*1e9
let ef_g1_r1 = (f10_g1_r1 - f90_g1_r1)*1e9
echo "rise_g1_r1_ns = $&er_g1_r1"
echo "fall_g1_r1_ns = $&ef_g1_r1"
meas tran r10_g2_r1 when v(g2)=lo rise=1
meas tran r90_g2_r1 when v(g2)=hi rise=1
meas tran f90_g2_r1 when v(g2)=hi fall=1
meas tran f10_g2_r1 when v(g2)=lo fall=1
let er_g2_r1 = (r90_g2_r1 - r10_g2_r1)*1e9
let ef_g2_r1 = (f10_g2_r1 - f90_g2_r1)*1e9
echo "rise_g2_r1_ns = $&er_g2_r1"
echo "fall_g2_r1_ns = $&ef_g2_r1"
meas tran r10_g3_r1 when v(g3)=lo rise=1
meas tran r90_g3_r1 when v(g3)=hi rise=1
meas tran f90_g3_r1 when v(g3)=hi fall=1
meas tran f10_g3_r1 when v(g3)=lo fall=1
let er_g3_r1 = (r90_g3_r1 - r10_g3_r1)*1e9
let ef_g3_r1 = (f10_g3_r1 - f90_g3_r1)*1e9
echo "rise_g3_r1_ns = $&er_g3_r1"
echo "fall_g3_r1_ns = $&ef_g3_r1"
meas tran r10_g4_r1 when v(g4)=lo rise=1
meas tran r90_g4_r1 when v(g4)=hi rise=1
meas tran f90_g4_r1 when v(g4)=hi fall=1
meas tran f10_g4_r1 when v(g4)=lo fall=1
let er_g4_r1 = (r90_g4_r1 - r10_g4_r1)*1e9
let ef_g4_r1 = (f10_g4_r1 - f90_g4_r1)*1e9
echo "rise_g4_r1_ns = $&er_g4_r1"
echo "fall_g4_r1_ns = $&ef_g4_r1"
meas tran r10_g3b_r1 when v(g3b)=lo rise=1
meas tran r90_g3b_r1 when v(g3b)=hi rise=1
meas tran f90_g3b_r1 when v(g3b)=hi fall=1
meas tran f10_g3b_r1 when v(g3b)=lo fall=1
let er_g3b_r1 = (r90_g3b_r1 - r10_g3b_r1)*1e9
let ef_g3b_r1 = (f10_g3b_r1 - f90_g3b_r1)*1e9
echo "rise_g3b_r1_ns = $&er_g3b_r1"
echo "fall_g3b_r1_ns = $&ef_g3b_r1"
meas tran r10_g4b_r1 when v(g4b)=lo rise=1
meas tran r90_g4b_r1 when v(g4b)=hi rise=1
meas tran f90_g4b_r1 when v(g4b)=hi fall=1
meas tran f10_g4b_r1 when v(g4b)=lo fall=1
let er_g4b_r1 = (r90_g4b_r1 - r10_g4b_r1)*1e9
let ef_g4b_r1 = (f10_g4b_r1 - f90_g4b_r1)*1e9
echo "rise_g4b_r1_ns = $&er_g4b_r1"
echo "fall_g4b_r1_ns = $&ef_g4b_r1"
meas tran r10_g8_r1 when v(g8)=lo rise=1
meas tran r90_g8_r1 when v(g8)=hi rise=1
meas tran f90_g8_r1 when v(g8)=hi fall=1
meas tran f10_g8_r1 when v(g8)=lo fall=1
let er_g8_r1 = (r90_g8_r1 - r10_g8_r1)*1e9
let ef_g8_r1 = (f10_g8_r1 - f90_g8_r1)*1e9
echo "rise_g8_r1_ns = $&er_g8_r1"
echo "fall_g8_r1_ns = $&ef_g8_r1"
meas tran r10_g5_r1 when v(g5)=lo rise=1
meas tran r90_g5_r1 when v(g5)=hi rise=1
meas tran f90_g5_r1 when v(g5)=hi fall=1
meas tran f10_g5_r1 when v(g5)=lo fall=1
let er_g5_r1 = (r90_g5_r1 - r10_g5_r1)*1e9
let ef_g5_r1 = (f10_g5_r1 - f90_g5_r1)*1e9
echo "rise_g5_r1_ns = $&er_g5_r1"
echo "fall_g5_r1_ns = $&ef_g5_r1"
meas tran r10_g9_r1 when v(g9)=lo rise=1
meas tran r90_g9_r1 when v(g9)=hi rise=1
meas tran f90_g9_r1 when v(g9)=hi fall=1
meas tran f10_g9_r1 when v(g9)=lo fall=1
let er_g9_r1 = (r90_g9_r1 - r10_g9_r1)*1e9
let ef_g9_r1 = (f10_g9_r1 - f90_g9_r1)*1e9
echo "rise_g9_r1_ns = $&er_g9_r1"
echo "fall_g9_r1_ns = $&ef_g9_r1"
meas tran r10_g5b_r1 when v(g5b)=lo rise=1
meas tran r90_g5b_r1 when v(g5b)=hi rise=1
meas tran f90_g5b_r1 when v(g5b)=hi fall=1
meas tran f10_g5b_r1 when v(g5b)=lo fall=1
let er_g5b_r1 = (r90_g5b_r1 - r10_g5b_r1)*1e9
let ef_g5b_r1 = (f10_g5b_r1 - f90_g5b_r1)*1e9
echo "rise_g5b_r1_ns = $&er_g5b_r1"
echo "fall_g5b_r1_ns = $&ef_g5b_r1"
let emax_r1 = er_g1_r1
let emax_r1 = max(emax_r1,er_g2_r1)
let emax_r1 = max(emax_r1,er_g3_r1)
let emax_r1 = max(emax_r1,er_g4_r1)
let emax_r1 = max(emax_r1,er_g3b_r1)
let emax_r1 = max(emax_r1,er_g4b_r1)
let emax_r1 = max(emax_r1,er_g8_r1)
let emax_r1 = max(emax_r1,er_g5_r1)
let emax_r1 = max(emax_r1,er_g9_r1)
let emax_r1 = max(emax_r1,er_g5b_r1)
let emax_r1 = max(emax_r1,ef_g1_r1)
let emax_r1 = max(emax_r1,ef_g2_r1)
let emax_r1 = max(emax_r1,ef_g3_r1)
let emax_r1 = max(emax_r1,ef_g4_r1)
let emax_r1 = max(emax_r1,ef_g3b_r1)
let emax_r1 = max(emax_r1,ef_g4b_r1)
let emax_r1 = max(emax_r1,ef_g8_r1)
let emax_r1 = max(emax_r1,ef_g5_r1)
let emax_r1 = max(emax_r1,ef_g9_r1)
let emax_r1 = max(emax_r1,ef_g5b_r1)
echo "edge_max_r1_ns = $&emax_r1"
let pin_r1 = v(vin)*i(vpin)
meas tran e_r1 integ pin_r1 from=5n to=95n
meas tran pl_r1 avg pin_r1 from=90n to=100n
let epj_r1 = e_r1*1e12
let lk_r1 = pl_r1*1e9
echo "energy_per_pump_r1_pj = $&epj_r1"
echo "static_power_r1_nw = $&lk_r1"
let pw_r1 = e_r1*1.5e6*1e6
echo "drive_power_1p5mhz_r1_uw = $&pw_r1"
.endc
.end
