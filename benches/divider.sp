* divider: ds_divider's tap ratio referred to VOUT, against the designed taps 58/85 and 43/85
.param vset=0.45
.param rsel={vset > 0.5 ? 1 : 0}
.param range1={vset < 0.4 ? 1 : 0}   ; RANGE1: gain 1/3, FB = VOUT
.param rtap={range1 > 0.5 ? 1 : rsel > 0.5 ? 43/85 : 58/85}
.csparam rtap={rtap}

VSUP vsup 0 {vdd}
RSUP vsup vin 10
VOS vos 0 {vset}
ROS vos vout 100
VRNG rngs 0 {rsel*vdd}
RRNG rngs range 100
VRNG1 rng1s 0 {range1*vdd}
RRNG1 rng1s range1 100
XDIV vin 0 vout range1 range fb ds_divider
* comparator input on FB
XCMPIN 0 fb vin vin sg13_lv_pmos w=10u l=0.8u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.control
op
* positive: FB reads high, so the loop settles VOUT low by this much
let err = (v(fb)/rtap - v(vout))*1e3
echo "ratio_err_vout_mv = $&err"
.endc
.end
