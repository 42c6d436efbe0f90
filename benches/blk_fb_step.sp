* blk_fb_step: FB's step response at both taps and its kick per decision
* VOUT sits 10 mV below the trip, then steps up by 20 mV in 1 ns at 1.105 us, 5 ns into reset.
* fbfrac_pct_N is FB's step in percent of the DC ratio times the VOUT step; kick_mv_N is FB's
* peak to peak over a steady cycle, dkick_mv_N that of FB minus the VREF input's gate.
.param r0=58/85 r1=43/85
.param vt0={0.30/r0} vt1={0.30/r1}
.param ts=1.105u
.csparam r0c={r0}
.csparam r1c={r1}

VSUP vsup 0 {vdd}
RSUP vsup vin 10
CDEC vin 0 100p
VCK ckg 0 PULSE({vdd} 0 50n 1n 1n 49n 100n)
RCK ckg clk 100
VREFS vrs 0 0.30
RREF0 vrs inp0 10k
RREF1 vrs inp1 10k
VO0 vs0 0 PWL(0 {vt0-0.010} {ts} {vt0-0.010} {ts+1n} {vt0+0.010})
RO0 vs0 vout0 100
VO1 vs1 0 PWL(0 {vt1-0.010} {ts} {vt1-0.010} {ts+1n} {vt1+0.010})
RO1 vs1 vout1 100
VR0 rng0 0 0
VR1 rng1 0 {vdd}

XDIV0 vin 0 vout0 0 rng0 fb0 ds_divider
XCMP0 vin 0 clk inp0 fb0 below0 ds_comparator
XLD0 bb0 below0 vin 0 sg13g2_inv_1
XDIV1 vin 0 vout1 0 rng1 fb1 ds_divider
XCMP1 vin 0 clk inp1 fb1 below1 ds_comparator
XLD1 bb1 below1 vin 0 sg13g2_inv_1

.ic v(below0)={vdd} v(xcmp0.qb)=0 v(below1)={vdd} v(xcmp1.qb)=0
.options method=gear reltol=1e-4
.save v(fb0) v(fb1) v(xcmp0.gp) v(xcmp1.gp) v(vout0) v(vout1)
.tran 0.1n 1.2u
.control
run
let d0 = v(fb0) - v(xcmp0.gp)
let d1 = v(fb1) - v(xcmp1.gp)
meas tran fbi0 find v(fb0) at=1.104u
meas tran fbf0 find v(fb0) at=1.145u
meas tran fbi1 find v(fb1) at=1.104u
meas tran fbf1 find v(fb1) at=1.145u
let l0 = fbi0 + 0.9*(fbf0 - fbi0)
let l1 = fbi1 + 0.9*(fbf1 - fbi1)
meas tran t90a when v(fb0)=$&l0 rise=1 from=1.105u
meas tran t90b when v(fb1)=$&l1 rise=1 from=1.105u
meas tran kmax0 max v(fb0) from=0.95u to=1.05u
meas tran kmin0 min v(fb0) from=0.95u to=1.05u
meas tran kmax1 max v(fb1) from=0.95u to=1.05u
meas tran kmin1 min v(fb1) from=0.95u to=1.05u
meas tran dmax0 max d0 from=0.95u to=1.05u
meas tran dmin0 min d0 from=0.95u to=1.05u
meas tran dmax1 max d1 from=0.95u to=1.05u
meas tran dmin1 min d1 from=0.95u to=1.05u
let t0 = (t90a - 1.1055e-6)*1e9
let t1 = (t90b - 1.1055e-6)*1e9
let s0 = (fbf0 - fbi0)*1e3
let s1 = (fbf1 - fbi1)*1e3
let k0 = (kmax0 - kmin0)*1e3
let k1 = (kmax1 - kmin1)*1e3
let dk0 = (dmax0 - dmin0)*1e3
let dk1 = (dmax1 - dmin1)*1e3
echo "t90_ns_0 = $&t0"
echo "t90_ns_1 = $&t1"
echo "fbstep_mv_0 = $&s0"
echo "fbstep_mv_1 = $&s1"
let fr0 = s0/(20*r0c)*100
let fr1 = s1/(20*r1c)*100
echo "fbfrac_pct_0 = $&fr0"
echo "fbfrac_pct_1 = $&fr1"
echo "kick_mv_0 = $&k0"
echo "kick_mv_1 = $&k1"
echo "dkick_mv_0 = $&dk0"
echo "dkick_mv_1 = $&dk1"
.endc
.end
