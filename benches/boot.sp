* boot: the stage pumping every cycle at 10 MHz in the gain 1/3 connection (phi1: S1, S9B, S4N;
* phi2: S5N, S6, S7, S8), its gates driven by the bench, so the stage is judged alone (the
* converter runs take ds_drivers' gain 1/3 decode).
* Two copies of the stage share the gate drive: XPS starts with empty flying capacitors and VOUT
* held at 0 (start-up, where D1's stress is largest), XPR parked in its phi2 state with VOUT held
* at vhold (the third range's pumping current). Prints S9B's peak VGS and VGD over both copies,
* and the largest voltage across any terminal pair of the bootstrap's devices.
.param vhold=0.275
.param tph=5n tper=100n

VSUP vsup 0 {vdd}
RSUP vsup vin 10
CSUP vin 0 100p

* gate drive: 0.3 ns edges through 100 ohm each, phi1 from tph for 47 ns, phi2 1.5 ns after it
.param t2={tph + 48.5n}
VON on 0 {vdd}
VOFF off 0 0
VP1 p1 0 pulse(0 {vdd} {tph} 0.3n 0.3n 47n {tper})
VP1B p1b 0 pulse({vdd} 0 {tph} 0.3n 0.3n 47n {tper})
VP2 p2 0 pulse(0 {vdd} {t2} 0.3n 0.3n 48.2n {tper})

* one gate network per copy, so the copies do not load each other's drive
.subckt gates p1 p1b p2 on off g1 g2 g3 g4 g5 g6 g7 g8 g9 g3b g4b g5b g9t
R1 p1b g1 100
R4 p1 g4 100
R9T p1 g9t 100
R5 p2 g5 100
R6 p2 g6 100
R7 p2 g7 100
R8 p2 g8 100
R2 on g2 100
R3B on g3b 100
R4B on g4b 100
R5B on g5b 100
R3 off g3 100
R9 off g9 100
.ends gates

XGS p1 p1b p2 on off sg1 sg2 sg3 sg4 sg5 sg6 sg7 sg8 sg9 sg3b sg4b sg5b sg9t gates
XPS vin vouts 0 sg1 sg2 sg3 sg4 sg5 sg6 sg7 sg8 sg9 sg3b sg4b sg5b sg9t ds_power_stage
VOS vouts 0 0

XGR p1 p1b p2 on off rg1 rg2 rg3 rg4 rg5 rg6 rg7 rg8 rg9 rg3b rg4b rg5b rg9t gates
XPR vin voutr 0 rg1 rg2 rg3 rg4 rg5 rg6 rg7 rg8 rg9 rg3b rg4b rg5b rg9t ds_power_stage
VOUT hold 0 {vhold}
VSO hold voutr 0

.ic v(xps.t1)=0 v(xps.b1)=0 v(xps.t2)=0 v(xps.b2)=0
+ v(xpr.t1)={vhold} v(xpr.b1)=0 v(xpr.t2)={vhold} v(xpr.b2)=0

.save i(vso) v(vin) v(sg9t) v(rg9t)
+ v(xps.gb) v(xps.t2) v(xps.b1) v(xps.ct) v(xps.cbn) v(xps.x) v(xps.gy) v(xps.g9tb)
+ v(xpr.gb) v(xpr.t2) v(xpr.b1) v(xpr.ct) v(xpr.cbn) v(xpr.x) v(xpr.gy) v(xpr.g9tb)
.control
tran 0.2n 1.5u
* S9B's gate against its source (T2) and its drain (B1), over the whole run
let vgs = vecmax(v(xps.gb) - v(xps.t2))
let vgsr = vecmax(v(xpr.gb) - v(xpr.t2))
if vgsr > vgs
  let vgs = vgsr
end
let vgd = vecmax(v(xps.gb) - v(xps.b1))
let vgdr = vecmax(v(xpr.gb) - v(xpr.b1))
if vgdr > vgd
  let vgd = vgdr
end
let gbmax = vecmax(v(xps.gb))
let gbmaxr = vecmax(v(xpr.gb))
if gbmaxr > gbmax
  let gbmax = gbmaxr
end
* the bootstrap's own devices: the largest voltage between any two terminals of S9B, MP1-MP3,
* MN1-MN5 (gate, drain, source), over both copies
let boot_vmax = 0
let vp = vecmax(abs(v(xps.gb) - v(xps.t2)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xps.gb) - v(xps.b1)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xps.b1) - v(xps.t2)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xps.gb) - v(vin)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xps.gb) - v(xps.ct)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xps.ct) - v(vin)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xps.x) - v(xps.ct)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xps.x) - v(xps.gb)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(sg9t) - v(xps.cbn)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(sg9t) - v(xps.x)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xps.x) - v(xps.cbn)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xps.gb) - v(xps.cbn)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xps.cbn) - v(xps.t2)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xps.g9tb) - 0))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xps.g9tb) - v(xps.cbn)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xps.cbn) - 0))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(vin) - v(xps.gy)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xps.gb) - v(xps.gy)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xps.g9tb) - v(xps.gy)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xps.gy) - 0))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xpr.gb) - v(xpr.t2)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xpr.gb) - v(xpr.b1)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xpr.b1) - v(xpr.t2)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xpr.gb) - v(vin)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xpr.gb) - v(xpr.ct)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xpr.ct) - v(vin)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xpr.x) - v(xpr.ct)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xpr.x) - v(xpr.gb)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(rg9t) - v(xpr.cbn)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(rg9t) - v(xpr.x)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xpr.x) - v(xpr.cbn)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xpr.gb) - v(xpr.cbn)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xpr.cbn) - v(xpr.t2)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xpr.g9tb) - 0))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xpr.g9tb) - v(xpr.cbn)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xpr.cbn) - 0))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(vin) - v(xpr.gy)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xpr.gb) - v(xpr.gy)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xpr.g9tb) - v(xpr.gy)))
if vp > boot_vmax
  let boot_vmax = vp
end
let vp = vecmax(abs(v(xpr.gy) - 0))
if vp > boot_vmax
  let boot_vmax = vp
end
* the pumping current over five whole cycles from 1 us
meas tran iout avg i(vso) from=1u to=1.5u
* GB against T2 at the end of phi1, over VIN: how much of CB's charge reaches S9B's gate
let gbt_w = v(xpr.gb) - v(xpr.t2)
meas tran gbt avg gbt_w from=1.045u to=1.050u
meas tran vinm avg v(vin) from=1.045u to=1.050u
let s9_vgs = vgs
let s9_vgd = vgd
let s9_stress = s9_vgs
if s9_vgd > s9_vgs
  let s9_stress = s9_vgd
end
let gb_max = gbmax
let iout_ua = -iout*1e6
let boot_ratio = gbt/vinm
echo "s9_vgs = $&s9_vgs"
echo "s9_vgd = $&s9_vgd"
echo "s9_stress = $&s9_stress"
echo "gb_max = $&gb_max"
echo "boot_vmax = $&boot_vmax"
echo "iout_ua = $&iout_ua"
echo "boot_ratio = $&boot_ratio"
.endc
.end
