* comp: ds_comparator offset through ds_divider, FB falling through VREF
.param vset=0.45
.param range={vset > 0.5 ? 1 : 0}
.param range1={vset < 0.4 ? 1 : 0}   ; RANGE1: gain 1/3, FB = VOUT
.param rtap={range1 > 0.5 ? 1 : range > 0.5 ? 43/85 : 58/85}
.csparam rtap={rtap}

* FB about VREF: +32 to +8 mV in the first 0.3 us, +8 to -8 mV at 0.5 mV a cycle, then 1, 4
* and 8 mV a cycle on to -16, -64 and -128 mV. A run near zero offset costs what the fine ramp
* alone did. A mux on an untapped node of the string trips near -50 mV, since the pair's kick
* then lands on FB without a tap capacitor to take it.
.param fbtop=0.332 fbhi=0.308 fblo=0.292 fbl1=0.284 fbl2=0.236 fbbot=0.172
.param tfast=0.3u
.param tramp={(fbhi-fblo)/0.5e-3*100n}
.param tl1={(fblo-fbl1)/1e-3*100n}
.param tl2={(fbl1-fbl2)/4e-3*100n}
.param tl3={(fbl2-fbbot)/8e-3*100n}
.param tlast={tfast+tramp+tl1+tl2+tl3}

* supply and clock
VSUP vsup 0 {vdd}
RSUP vsup vin 10
CDEC vin 0 100p
VCK ckg 0 PULSE({vdd} 0 50n 1n 1n 49n 100n)
RCK ckg clk 100

* reference
VREFS vrs 0 0.30
RREF vrs inp 10k

* output node and range pin
VOS vos 0 PWL(0 {fbtop/rtap} {tfast} {fbhi/rtap} {tfast+tramp} {fblo/rtap}
+ {tfast+tramp+tl1} {fbl1/rtap} {tfast+tramp+tl1+tl2} {fbl2/rtap} {tlast} {fbbot/rtap})
ROS vos vout 100
COUT vout 0 700p
VRNG rngs 0 {range*vdd}
RRNG rngs range 100
VRNG1 rng1s 0 {range1*vdd}
RRNG1 rng1s range1 100

* device under test
XDIV vin 0 vout range1 range fb ds_divider
XDUT vin 0 clk inp fb below ds_comparator
XLD below_b below vin 0 sg13g2_inv_1

.ic v(below)=0 v(xdut.qb)={vdd}
.csparam vdd={vdd}
.save v(clk) v(below) v(fb) v(inp) v(xdut.gp)
.param tstep=0.5n
.tran {tstep} {tlast+0.1u}   ; also the largest internal step; 40 offsets agree with 0.2 ns within 0.01 mV
.control
* stop 60 ns after the flip: every window below ends before it
let hv = vdd/2
stop when v(below) > $&hv
run
meas tran t_flip when v(below)=hv rise=1
let tend = t_flip + 60e-9
delete all
stop when time > $&tend
resume
let k = floor((t_flip - 50.5e-9)/100e-9)
let ta = 50e-9 + k*100e-9 - 0.5e-9
let tb = ta - 100e-9

* Read both gates (FB and the reference gate xdut.gp) as means over one clock period centred
* on the sampling instant. The pair's kick rides on both gates and settles with about 3 us; a
* pin reading at the instant of the decision carries the reference side's unsettled kick and
* moves with the time of the flip. The period means are free of both, and in steady state
* their difference is the DC offset at the pins, which the divider refers to VOUT.
let wa0 = ta - 50e-9
let wa1 = ta + 50e-9
let wb0 = tb - 50e-9
let wb1 = tb + 50e-9
meas tran fa avg v(fb) from=$&wa0 to=$&wa1
meas tran ga avg v(xdut.gp) from=$&wa0 to=$&wa1
meas tran fb0 avg v(fb) from=$&wb0 to=$&wb1
meas tran gb0 avg v(xdut.gp) from=$&wb0 to=$&wb1
let ofs = ((fa - ga) + (fb0 - gb0))/2*1e3
echo "offset_mv = $&ofs"
let ofsv = ofs/rtap
echo "offset_vout_mv = $&ofsv"

* pin reading at the instant of the decision
meas tran fpa find v(fb) at=$&ta
meas tran ipa find v(inp) at=$&ta
meas tran fpb find v(fb) at=$&tb
meas tran ipb find v(inp) at=$&tb
let ofsp = ((fpa - ipa) + (fpb - ipb))/2*1e3
echo "offset_pin_mv = $&ofsp"
.endc
.end
