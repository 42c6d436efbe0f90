* noise: the comparator at the start of its integration, input-referred to VOUT, and one rhigh unit
* CLK at mid-rail turns the tail on with the reset devices partly on; the latch starts at its
* balanced point (the bench fails if its nodes differ by more than 1 mV). The noise is referred
* to VOUT through the divider, whose compensation keeps the ratio flat.
* .noise needs the default solver: with KLU it returns no data.
.option sparse
.param range={vset > 0.5 ? 1 : 0}
.param range1={vset < 0.4 ? 1 : 0}   ; RANGE1: gain 1/3
.param fn=77e6 vt=0.44
.csparam vdd={vdd}
.csparam fn={fn}

VSUP vin 0 {vdd}
VCK clk 0 {vdd/2}
VREFS vrs 0 0.30
RREF vrs inp 10k
VOS vout 0 {vt} ac 1
VRNG rngs 0 {range*vdd}
RRNG rngs range 100
VRNG1 rng1s 0 {range1*vdd}
RRNG1 rng1s range1 100
XDIV vin 0 vout range1 range fb ds_divider
XDUT vin 0 clk inp fb below ds_comparator

* start the operating point at equal latch nodes
.nodeset v(xdut.op)=0.4 v(xdut.on)=0.4 v(xdut.pp)=0.8 v(xdut.pn)=0.8

* one divider unit with 1 uA through it
IRZ 0 nrz dc 1u ac 0
XRZ nrz 0 0 rhigh w=1e-6 l=19.2e-6 m=1 b=0

.control
* VOUT where FB equals VREF (vt from the divider's ratio), so the latch sits at its balanced point
op
let unbalance_mv = abs(v(xdut.op) - v(xdut.on))*1e3
let runit_ohm = v(nrz)/1e-6
echo "unbalance_mv = $&unbalance_mv"
echo "runit_ohm = $&runit_ohm"

* input-referred noise from 1 kHz to fn, the bandwidth of the integration before the latch fires
noise v(xdut.op, xdut.on) vos lin 400 1e3 $&fn
let vn_uv = inoise_total*1e6
echo "vn_vout_uv = $&vn_uv"

noise v(nrz) irz lin 2 1e3 2e3
let dens = onoise_total/sqrt(1e3)
echo "runit_density = $&dens"
.endc
.end
