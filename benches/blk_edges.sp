blk_edges: 10-90% gate edges at the power stage's gates and drive energy a pump, both ranges
.param range=0
.param vo={0.45 + 0.15*range}

* driver supply, current taken at the pin
VSUP vsup 0 {vdd}
RSUP vsup vdec 10
CDEC vdec 0 100p
VPIN vdec vin 0

* power stage rails, apart from the drive energy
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
.save v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g3b) v(g4b) v(g5b)
+ v(vin) i(vpin)

.control
let lo = 0.1*vdd
let hi = 0.9*vdd

* range 0; the second edge of each gate is searched after 30 ns, past the glitches that the
* moving plates couple onto a gate held off in phase 1
tran 5p 150n
meas tran r10_g1_r0 when v(g1)=lo rise=1 td=30n
meas tran r90_g1_r0 when v(g1)=hi rise=1 td=30n
meas tran f90_g1_r0 when v(g1)=hi fall=1
meas tran f10_g1_r0 when v(g1)=lo fall=1
let er_g1_r0 = (r90_g1_r0 - r10_g1_r0)*1e9
let ef_g1_r0 = (f10_g1_r0 - f90_g1_r0)*1e9
echo "rise_g1_r0_ns = $&er_g1_r0"
echo "fall_g1_r0_ns = $&ef_g1_r0"
meas tran r10_g2_r0 when v(g2)=lo rise=1 td=30n
meas tran r90_g2_r0 when v(g2)=hi rise=1 td=30n
meas tran f90_g2_r0 when v(g2)=hi fall=1
meas tran f10_g2_r0 when v(g2)=lo fall=1
let er_g2_r0 = (r90_g2_r0 - r10_g2_r0)*1e9
let ef_g2_r0 = (f10_g2_r0 - f90_g2_r0)*1e9
echo "rise_g2_r0_ns = $&er_g2_r0"
echo "fall_g2_r0_ns = $&ef_g2_r0"
meas tran r10_g3_r0 when v(g3)=lo rise=1
meas tran r90_g3_r0 when v(g3)=hi rise=1
meas tran f90_g3_r0 when v(g3)=hi fall=1 td=30n
meas tran f10_g3_r0 when v(g3)=lo fall=1 td=30n
let er_g3_r0 = (r90_g3_r0 - r10_g3_r0)*1e9
let ef_g3_r0 = (f10_g3_r0 - f90_g3_r0)*1e9
echo "rise_g3_r0_ns = $&er_g3_r0"
echo "fall_g3_r0_ns = $&ef_g3_r0"
meas tran r10_g4_r0 when v(g4)=lo rise=1
meas tran r90_g4_r0 when v(g4)=hi rise=1
meas tran f90_g4_r0 when v(g4)=hi fall=1 td=30n
meas tran f10_g4_r0 when v(g4)=lo fall=1 td=30n
let er_g4_r0 = (r90_g4_r0 - r10_g4_r0)*1e9
let ef_g4_r0 = (f10_g4_r0 - f90_g4_r0)*1e9
echo "rise_g4_r0_ns = $&er_g4_r0"
echo "fall_g4_r0_ns = $&ef_g4_r0"
meas tran r10_g7_r0 when v(g7)=lo rise=1 td=30n
meas tran r90_g7_r0 when v(g7)=hi rise=1 td=30n
meas tran f90_g7_r0 when v(g7)=hi fall=1
meas tran f10_g7_r0 when v(g7)=lo fall=1
let er_g7_r0 = (r90_g7_r0 - r10_g7_r0)*1e9
let ef_g7_r0 = (f10_g7_r0 - f90_g7_r0)*1e9
echo "rise_g7_r0_ns = $&er_g7_r0"
echo "fall_g7_r0_ns = $&ef_g7_r0"
meas tran r10_g8_r0 when v(g8)=lo rise=1 td=30n
meas tran r90_g8_r0 when v(g8)=hi rise=1 td=30n
meas tran f90_g8_r0 when v(g8)=hi fall=1
meas tran f10_g8_r0 when v(g8)=lo fall=1
let er_g8_r0 = (r90_g8_r0 - r10_g8_r0)*1e9
let ef_g8_r0 = (f10_g8_r0 - f90_g8_r0)*1e9
echo "rise_g8_r0_ns = $&er_g8_r0"
echo "fall_g8_r0_ns = $&ef_g8_r0"
meas tran r10_g5_r0 when v(g5)=lo rise=1 td=30n
meas tran r90_g5_r0 when v(g5)=hi rise=1 td=30n
meas tran f90_g5_r0 when v(g5)=hi fall=1
meas tran f10_g5_r0 when v(g5)=lo fall=1
let er_g5_r0 = (r90_g5_r0 - r10_g5_r0)*1e9
let ef_g5_r0 = (f10_g5_r0 - f90_g5_r0)*1e9
echo "rise_g5_r0_ns = $&er_g5_r0"
echo "fall_g5_r0_ns = $&ef_g5_r0"
meas tran r10_g6_r0 when v(g6)=lo rise=1 td=30n
meas tran r90_g6_r0 when v(g6)=hi rise=1 td=30n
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
* energy 5-95 ns (the pump and back to parked, gate charge of the switches included); parked power
* at 140-150 ns, once the stage has settled and no longer couples into the gates
let pin_r0 = v(vin)*i(vpin)
meas tran e_r0 integ pin_r0 from=5n to=95n
meas tran pl_r0 avg pin_r0 from=140n to=150n
let epj_r0 = e_r0*1e12
let lk_r0 = pl_r0*1e9
echo "energy_per_pump_r0_pj = $&epj_r0"
echo "static_power_r0_nw = $&lk_r0"
let pw_r0 = e_r0*1.5e6*1e6
echo "drive_power_1p5mhz_r0_uw = $&pw_r0"

* range 1
alterparam range=1
reset
tran 5p 150n
meas tran r10_g1_r1 when v(g1)=lo rise=1 td=30n
meas tran r90_g1_r1 when v(g1)=hi rise=1 td=30n
meas tran f90_g1_r1 when v(g1)=hi fall=1
meas tran f10_g1_r1 when v(g1)=lo fall=1
let er_g1_r1 = (r90_g1_r1 - r10_g1_r1)*1e9
let ef_g1_r1 = (f10_g1_r1 - f90_g1_r1)*1e9
echo "rise_g1_r1_ns = $&er_g1_r1"
echo "fall_g1_r1_ns = $&ef_g1_r1"
meas tran r10_g2_r1 when v(g2)=lo rise=1 td=30n
meas tran r90_g2_r1 when v(g2)=hi rise=1 td=30n
meas tran f90_g2_r1 when v(g2)=hi fall=1
meas tran f10_g2_r1 when v(g2)=lo fall=1
let er_g2_r1 = (r90_g2_r1 - r10_g2_r1)*1e9
let ef_g2_r1 = (f10_g2_r1 - f90_g2_r1)*1e9
echo "rise_g2_r1_ns = $&er_g2_r1"
echo "fall_g2_r1_ns = $&ef_g2_r1"
meas tran r10_g3_r1 when v(g3)=lo rise=1
meas tran r90_g3_r1 when v(g3)=hi rise=1
meas tran f90_g3_r1 when v(g3)=hi fall=1 td=30n
meas tran f10_g3_r1 when v(g3)=lo fall=1 td=30n
let er_g3_r1 = (r90_g3_r1 - r10_g3_r1)*1e9
let ef_g3_r1 = (f10_g3_r1 - f90_g3_r1)*1e9
echo "rise_g3_r1_ns = $&er_g3_r1"
echo "fall_g3_r1_ns = $&ef_g3_r1"
meas tran r10_g4_r1 when v(g4)=lo rise=1
meas tran r90_g4_r1 when v(g4)=hi rise=1
meas tran f90_g4_r1 when v(g4)=hi fall=1 td=30n
meas tran f10_g4_r1 when v(g4)=lo fall=1 td=30n
let er_g4_r1 = (r90_g4_r1 - r10_g4_r1)*1e9
let ef_g4_r1 = (f10_g4_r1 - f90_g4_r1)*1e9
echo "rise_g4_r1_ns = $&er_g4_r1"
echo "fall_g4_r1_ns = $&ef_g4_r1"
meas tran r10_g3b_r1 when v(g3b)=lo rise=1 td=30n
meas tran r90_g3b_r1 when v(g3b)=hi rise=1 td=30n
meas tran f90_g3b_r1 when v(g3b)=hi fall=1
meas tran f10_g3b_r1 when v(g3b)=lo fall=1
let er_g3b_r1 = (r90_g3b_r1 - r10_g3b_r1)*1e9
let ef_g3b_r1 = (f10_g3b_r1 - f90_g3b_r1)*1e9
echo "rise_g3b_r1_ns = $&er_g3b_r1"
echo "fall_g3b_r1_ns = $&ef_g3b_r1"
meas tran r10_g4b_r1 when v(g4b)=lo rise=1 td=30n
meas tran r90_g4b_r1 when v(g4b)=hi rise=1 td=30n
meas tran f90_g4b_r1 when v(g4b)=hi fall=1
meas tran f10_g4b_r1 when v(g4b)=lo fall=1
let er_g4b_r1 = (r90_g4b_r1 - r10_g4b_r1)*1e9
let ef_g4b_r1 = (f10_g4b_r1 - f90_g4b_r1)*1e9
echo "rise_g4b_r1_ns = $&er_g4b_r1"
echo "fall_g4b_r1_ns = $&ef_g4b_r1"
meas tran r10_g8_r1 when v(g8)=lo rise=1 td=30n
meas tran r90_g8_r1 when v(g8)=hi rise=1 td=30n
meas tran f90_g8_r1 when v(g8)=hi fall=1
meas tran f10_g8_r1 when v(g8)=lo fall=1
let er_g8_r1 = (r90_g8_r1 - r10_g8_r1)*1e9
let ef_g8_r1 = (f10_g8_r1 - f90_g8_r1)*1e9
echo "rise_g8_r1_ns = $&er_g8_r1"
echo "fall_g8_r1_ns = $&ef_g8_r1"
meas tran r10_g5_r1 when v(g5)=lo rise=1 td=30n
meas tran r90_g5_r1 when v(g5)=hi rise=1 td=30n
meas tran f90_g5_r1 when v(g5)=hi fall=1
meas tran f10_g5_r1 when v(g5)=lo fall=1
let er_g5_r1 = (r90_g5_r1 - r10_g5_r1)*1e9
let ef_g5_r1 = (f10_g5_r1 - f90_g5_r1)*1e9
echo "rise_g5_r1_ns = $&er_g5_r1"
echo "fall_g5_r1_ns = $&ef_g5_r1"
meas tran r10_g9_r1 when v(g9)=lo rise=1 td=30n
meas tran r90_g9_r1 when v(g9)=hi rise=1 td=30n
meas tran f90_g9_r1 when v(g9)=hi fall=1
meas tran f10_g9_r1 when v(g9)=lo fall=1
let er_g9_r1 = (r90_g9_r1 - r10_g9_r1)*1e9
let ef_g9_r1 = (f10_g9_r1 - f90_g9_r1)*1e9
echo "rise_g9_r1_ns = $&er_g9_r1"
echo "fall_g9_r1_ns = $&ef_g9_r1"
meas tran r10_g5b_r1 when v(g5b)=lo rise=1
meas tran r90_g5b_r1 when v(g5b)=hi rise=1
meas tran f90_g5b_r1 when v(g5b)=hi fall=1 td=30n
meas tran f10_g5b_r1 when v(g5b)=lo fall=1 td=30n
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
meas tran pl_r1 avg pin_r1 from=140n to=150n
let epj_r1 = e_r1*1e12
let lk_r1 = pl_r1*1e9
echo "energy_per_pump_r1_pj = $&epj_r1"
echo "static_power_r1_nw = $&lk_r1"
let pw_r1 = e_r1*1.5e6*1e6
echo "drive_power_1p5mhz_r1_uw = $&pw_r1"
.endc
.end
