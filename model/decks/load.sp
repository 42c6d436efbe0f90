* load: what the benches' load draws from VOUT held at vset: the mirror sink at each reference
* current (its output sits at VOUT, its diode at VGS, so it does not copy exactly) and the
* inverter chain driven at 1 MHz
.param vset=0.45
.csparam vdd={vdd}
VOUT vout 0 {vset}
VBL bl 0 1.2
IREF bl nref 1u
RNREF nref 0 1g                      ; holds the mirror off with no reference current
VCHS chs 0 pulse(0 {vset} 200n 1n 1n 499n 1u)
RCHS chs chin 100
XLOAD vout nref chin 0 ds_load
.include $ROOT/benches/load.inc

.control
save i(v.xload.vsnk) i(v.xload.vchn)
foreach iref 1 2 5 10 20 40
  let iv = $iref*1e-6
  alter @iref[dc] = $&iv
  op
  let isink_ua = i(v.xload.vsnk)*1e6
  echo "isink_$iref = $&isink_ua"
end
alter @iref[dc] = 0
tran 1n 4.2u
meas tran ich avg i(v.xload.vchn) from=1.2u to=4.2u
let ichain_ua = ich*1e6
echo "ichain_ua = $&ichain_ua"
.endc
.end
