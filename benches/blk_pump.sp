* blk_pump -- power-stage capability: the nine switches pumped every cycle at 10 MHz from
* bench gate sources (1 ns edges, 2 ns non-overlap, RANGE decode as ds_drivers), VOUT held at
* vset - 25 mV by a source. Prints the mean current into VOUT (the most the stage can give
* at the bottom of the window) and the lowest bottom-plate voltage.
.param vset=0.60
.param r={vset > 0.5 ? 1 : 0}
.param vo={vset-0.025}
.csparam vo={vo}
VIN vin 0 {vdd}
VO vop 0 {vo}
VSO vop vout 0
* phi1 high 47 ns, phi2 high 49 ns, 2 ns gaps, 10 MHz
VP1 p1 0 pulse(0 {vdd} 2n 1n 1n 46n 100n)
VP2 p2 0 pulse({vdd} 0 0 1n 1n 50n 100n)
* gates: G1/G2 = !phi1; G3/G4 = phi1; G3B/G4B = !(phi1 & r); G5 = phi2; G5B = !(phi2 & r)
* G6/G7 = phi2 & !r; G8 = phi2; G9 = phi2 & r
BG1 g1 0 v={vdd - v(p1)}
BG3 g3 0 v={v(p1)}
BG3B g3b 0 v={vdd - r*v(p1)}
BG5 g5 0 v={v(p2)}
BG5B g5b 0 v={vdd - r*v(p2)}
BG6 g6 0 v={(1-r)*v(p2)}
BG8 g8 0 v={v(p2)}
BG9 g9 0 v={r*v(p2)}
XP vin vout 0 g1 g1 g3 g3 g5 g6 g6 g8 g9 g3b g3b g5b ds_power_stage
.ic v(xp.t1)={vo} v(xp.t2)={r > 0.5 ? vo/2 : vo} v(xp.b1)={r > 0.5 ? vo/2 : 0} v(xp.b2)=0
.control
tran 0.2n 3u
meas tran iout avg i(vso) from=2u to=3u
meas tran iin avg i(vin) from=2u to=3u
meas tran bmin1 min v(xp.b1) from=2u to=3u
meas tran bmin2 min v(xp.b2) from=2u to=3u
let iout_ua = iout*1e6
let pin = -iin*1e6*1.0
let bmin = bmin1*1e3
if bmin2 < bmin1
  let bmin = bmin2*1e3
end
echo "iout_ua = $&iout_ua"
echo "iin_ua = $&pin"
echo "vb_min_mv = $&bmin"
.endc
.end
