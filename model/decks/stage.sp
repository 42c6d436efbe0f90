* stage: charge packets of single pumps from the parked state, VOUT held at vlo then vhi
* Four GCLK pulses 400 ns apart, so each pump starts from the parked state; pumps 2 and 4 are
* measured, each against the quiet current just before it. VOUT steps in pump 3's parked phase.
.param range={vset > 0.5 ? 1 : 0}
.param range1={vset < 0.4 ? 1 : 0}   ; RANGE1: gain 1/3, parked as gain 1/2
.param vlo={vset - 0.01} vhi={vset + 0.01}
.param park={vset > 0.5 ? vlo/2 : 0}
.csparam vdd={vdd}

* supplies: the stage's own, and one for the drivers and the non-overlap generator
VSTG vstg 0 {vdd}
VDRV vdrv 0 {vdd}

* GCLK pulses at 200, 600, 1000, 1400 ns, 49 ns high
VGCK gck 0 pulse(0 {vdd} 200n 1n 1n 49n 400n)
RGCK gck gclk 100
VRNG rngs 0 {range*vdd}
RRNG rngs range 100
VRNG1 rng1s 0 {range1*vdd}
RRNG1 rng1s range1 100

* output held by a source; VSO senses the current into it
VHOLD hold 0 pwl(0 {vlo} 1100n {vlo} 1101n {vhi}) ac 1
VSO hold vout 0

XNOV vdrv 0 gclk phi1 phi2 ds_nonoverlap
XDRV vdrv 0 phi1 phi2 range1 range g1 g2 g3 g4 g5 g6 g7 g8 g9 g3b g4b g5b g9t ds_drivers
XPWR vstg vout 0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g3b g4b g5b g9t ds_power_stage

.ic v(xpwr.t1)={vlo} v(xpwr.b1)={park} v(xpwr.t2)={vset > 0.5 ? park : vlo} v(xpwr.b2)=0

.control
save i(vso) i(vstg) i(vdrv) v(gclk)

* node capacitance at VOUT, parked, at 1 MHz
ac lin 1 1e6 1e6
let cnode_pf = abs(imag(i(vso)))/(2*pi*1e6)*1e12
echo "cnode_pf = $&cnode_pf"

tran 0.2n 1.8u
* current out of the stage into VOUT is -i(vso)
let iout = -i(vso)
let istg = -i(vstg)
let idrv = -i(vdrv)
let tiout = time*iout

* quiet currents just before pumps 2 and 4
meas tran iq_lo avg iout from=500n to=590n
meas tran iq_hi avg iout from=1300n to=1390n
meas tran is_lo avg istg from=500n to=590n
meas tran is_hi avg istg from=1300n to=1390n
meas tran id_q avg idrv from=500n to=590n

* pump 2 at vlo, pump 4 at vhi: whole packet, phase-1 part (to the GCLK fall at 650 ns), centroid
meas tran qo_lo integ iout from=590n to=990n
meas tran q1_lo integ iout from=590n to=651n
meas tran m1_lo integ tiout from=590n to=651n
meas tran m2_lo integ tiout from=651n to=990n
meas tran qs_lo integ istg from=590n to=990n
meas tran qd_lo integ idrv from=590n to=990n
meas tran qo_hi integ iout from=1390n to=1790n
meas tran q1_hi integ iout from=1390n to=1451n
meas tran qs_hi integ istg from=1390n to=1790n
meas tran qd_hi integ idrv from=1390n to=1790n

let w = 400e-9
let pump_lo_pc = (qo_lo - iq_lo*w)*1e12
let pump_hi_pc = (qo_hi - iq_hi*w)*1e12
let q1 = q1_lo - iq_lo*61e-9
let q2 = (qo_lo - q1_lo) - iq_lo*339e-9
let ph1_frac = q1/(q1 + q2)
* charge centroids of the two phases from the GCLK rise
let t1_ns = ((m1_lo - iq_lo*(651e-9*651e-9 - 590e-9*590e-9)/2)/q1 - 600e-9)*1e9
let t2_ns = ((m2_lo - iq_lo*(990e-9*990e-9 - 651e-9*651e-9)/2)/q2 - 600e-9)*1e9
let qin_lo_pc = (qs_lo - is_lo*w)*1e12
let qin_hi_pc = (qs_hi - is_hi*w)*1e12
let edrv_pj = (qd_lo - id_q*w)*vdd*1e12
let ileak_ua = -iq_lo*1e6
let istat_stage_ua = is_lo*1e6
let istat_drv_ua = id_q*1e6
echo "pump_lo_pc = $&pump_lo_pc"
echo "pump_hi_pc = $&pump_hi_pc"
echo "ph1_frac = $&ph1_frac"
echo "t1_ns = $&t1_ns"
echo "t2_ns = $&t2_ns"
echo "qin_lo_pc = $&qin_lo_pc"
echo "qin_hi_pc = $&qin_hi_pc"
echo "edrv_pj = $&edrv_pj"
echo "ileak_ua = $&ileak_ua"
echo "istat_stage_ua = $&istat_stage_ua"
echo "istat_drv_ua = $&istat_drv_ua"
.endc
.end
