* divider: tap ratio and the divider's currents from VOUT and VIN, at VOUT = vset
.param range={vset > 0.5 ? 1 : 0}
.param range1={vset < 0.4 ? 1 : 0}   ; RANGE1: gain 1/3
.csparam vset={vset}

VSUP vin 0 {vdd}
VOS vout 0 {vset}
VRNG rngs 0 {range*vdd}
RRNG rngs range 100
VRNG1 rng1s 0 {range1*vdd}
RRNG1 rng1s range1 100
XDIV vin 0 vout range1 range fb ds_divider
* comparator input on FB
XCMPIN 0 fb vin vin sg13_lv_pmos w=10u l=0.8u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.control
op
let ratio = v(fb)/vset
let idiv_ua = -i(vos)*1e6
let ivin_ua = -i(vsup)*1e6
echo "ratio = $&ratio"
echo "idiv_ua = $&idiv_ua"
echo "ivin_ua = $&ivin_ua"
.endc
.end
