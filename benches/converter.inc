* supply, reference, clock, reset, range and load of the whole-converter benches, and their
* transient with the waveforms for tools/dsmeas.py. The bench sets vset, vrail (supply level),
* vin0 and tup (VIN at 0 and when the ramp ends), tclk (first clock edge), trst (RST_N release),
* the sink's reference il0, il1 at tl1, il2 at tl2, the chain's swing vch from tch, and
* tstep, tstop, and ctrl_gates (1: the gate-level controller, 0: the RTL one through d_cosim).
.param rng={vset > 0.5 ? vrail : 0}
.param rng1={vset < 0.4 ? vrail : 0}     ; pins RANGE1 (node range1) and RANGE0 (node range): 00 at 0.45 V, 01 at 0.60 V, 10 at 0.30 V
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam ctrl_gates={ctrl_gates}

* supply
VSUP vsrc0 0 pwl(0 {vin0} {tup} {vrail})
VSENSE vsrc0 vsrc 0                  ; input current, ahead of the source impedance
RSRC vsrc vin 10                     ; harvester's source impedance
CDEC vin 0 100p                      ; off-chip rail decoupling

* reference, clock, reset, range
VREFS vrefs 0 0.3
RREF vrefs vref 10k
VCLKS clks 0 pulse(0 {vrail} {tclk} 0.2n 0.2n 49.8n 100n) ; a clock buffer's 0.2 ns edges
RCLK clks clk 100
VRSTS rsts 0 pwl(0 0 {trst} 0 {trst+1n} {vrail})
RRST rsts rst_n 100
VRNGS rngs 0 pwl(0 {vin0/vrail*rng} {tup} {rng})
RRNG rngs range 100
VRNG1S rng1s 0 pwl(0 {vin0/vrail*rng1} {tup} {rng1})
RRNG1 rng1s range1 100

* load
VBL bl 0 1.2
IREF bl nref pwl(0 {il0} {tl1} {il1} {tl2} {il2})
RNREF nref 0 1g                      ; holds the mirror off with no reference current
VCHS chs 0 pulse(0 {vch} {tch} 1n 1n 499n 1u)
RCHS chs chin 100
XLOAD vout nref chin 0 ds_load

* energy meters in pJ: the simulator integrates the input power at the pin and the load's
* power with the circuit's own method, so the energies are those its charges carry. The power
* in watts charges 1 pF, so a volt is a picojoule, and the matrix entries stay near the
* circuit's own (a gain of 1e12 into 1 F put entries of 1e12 beside them, docs/failures.md)
BEIN 0 ein i={v(vin)*i(vsense)}
CEIN ein 0 1p
BEOUT 0 eout i={v(vout)*(i(v.xload.vsnk) + i(v.xload.vchn))}
CEOUT eout 0 1p
.ic v(ein)=0 v(eout)=0

.control
save v(ein) v(eout) v(vout) v(vin) v(xdut.phi1) v(xdut.xpwr.b1) v(xdut.xpwr.b2) v(xdut.cmpclk)
+ v(xdut.xpwr.gb) v(xdut.xpwr.t2)
tran $&tstep $&tstop
let vo = v(vout)
let vi = v(vin)
let phi1 = v(xdut.phi1)
let b1 = v(xdut.xpwr.b1)
let b2 = v(xdut.xpwr.b2)
let ein = v(ein)
let eout = v(eout)
let cmpclk = v(xdut.cmpclk)
* S9B's gate, source and drain (design review D1)
let gb = v(xdut.xpwr.gb)
let t2 = v(xdut.xpwr.t2)
set wr_singlescale
set wr_vecnames
wrdata wave.dat vo vi phi1 b1 b2 ein eout cmpclk gb t2
echo "ctrl_gates = $&ctrl_gates"
.endc
