* pump: current into VOUT held at vset - 25 mV, the stage pumping every cycle at 10 MHz
.param vset=0.60
.param vrange={vset > 0.5 ? vdd : 0}
.param vhold={vset - 0.025}
.param half={vset > 0.5 ? vhold/2 : 0}

* supply, phases and range
.param tph=5n tper=100n
VSUP vsup 0 {vdd}
RSUP vsup vin 10
CSUP vin 0 100p
.include $ROOT/benches/phases.inc
VRNG rng 0 {vrange}
RRNG rng range 100

* output held by a source; VSO senses the current into it
VOUT hold 0 {vhold}
VSO hold vout 0

XDR vin 0 phi1 phi2 0 range g1 g2 g3 g4 g5 g6 g7 g8 g9 g3b g4b g5b g9t ds_drivers
XP vin vout 0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g3b g4b g5b g9t ds_power_stage

* parked phi2 state, so the window sees no start-up transient
.ic v(xp.t1)={vhold} v(xp.b1)={half} v(xp.t2)={vset > 0.5 ? half : vhold} v(xp.b2)=0

.save i(vso) i(vsup) v(vsup) v(vin) v(xp.b1) v(xp.b2)
.control
* five whole cycles from 1 us: 77.60 uA, against 77.61 uA over 2-3 us (schematic, slow)
tran 0.2n 1.5u
meas tran iout avg i(vso) from=1u to=1.5u
meas tran isup avg i(vsup) from=1u to=1.5u
* VIN pin current: the source resistor's less the decoupling capacitor's
let ipin = (v(vsup) - v(vin))/10 - 100e-12*deriv(v(vin))
meas tran vinmax max ipin from=1u to=1.5u
meas tran voutmax max i(vso) from=1u to=1.5u
meas tran voutmin min i(vso) from=1u to=1.5u
meas tran bmin1 min v(xp.b1) from=1u to=1.5u
meas tran bmin2 min v(xp.b2) from=1u to=1.5u
let iout_ua = -iout*1e6
let iin_ua = -isup*1e6
let vin_peak_ma = vinmax*1e3
let vout_peak_ma = voutmax*1e3
if -voutmin > voutmax
  let vout_peak_ma = -voutmin*1e3
end
let vb_min_mv = bmin1*1e3
if bmin2 < bmin1
  let vb_min_mv = bmin2*1e3
end
echo "iout_ua = $&iout_ua"
echo "iin_ua = $&iin_ua"
echo "vin_peak_ma = $&vin_peak_ma"
echo "vout_peak_ma = $&vout_peak_ma"
echo "vb_min_mv = $&vb_min_mv"
.endc
.end
