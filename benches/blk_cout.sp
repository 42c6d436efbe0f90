* blk_cout: COUT's MOS candidates, capacitance (fF/um2 of gate) at VOUT 0.30, 0.45, 0.60 V and gate leakage (pA/um2) at 0.60 V
* one COUT unit's worth of each candidate (the area under one 74 um MIM unit); junction areas
* as the kit's PCell draws them (0.34 um strips)
VB vout 0 dc 0.45 ac 1

* the corner's VIN, printed with the figures; no device sees it
.csparam vdd={vdd}

* today: sg13_lv_nmos gate on VOUT, two 70 x 16 um a unit
Vm_nlv70x16 vout n1 0
XC1 0 n1 0 0 sg13_lv_nmos w=70u l=16u ng=1 ad=23.8p as=23.8p pd=140.7u ps=140.7u m=2

* sg13_lv_pmos in inversion: gate on VSS, source, drain and n-well on VOUT; rows of 16 fingers
Vm_plv10x4 vout n2 0
XC2 n2 0 n2 n2 sg13_lv_pmos w=160u l=4u ng=16 ad=27.2p as=30.6p pd=85.4u ps=96.1u m=6
Vm_plv17x4 vout n3 0
XC3 n3 0 n3 n3 sg13_lv_pmos w=272u l=4u ng=16 ad=46.2p as=52.0p pd=141.4u ps=159.1u m=4
Vm_plv22x4 vout n4 0
XC4 n4 0 n4 n4 sg13_lv_pmos w=352u l=4u ng=16 ad=59.8p as=67.3p pd=181.4u ps=204.1u m=3
Vm_plv22x8 vout n5 0
XC5 n5 0 n5 n5 sg13_lv_pmos w=176u l=8u ng=8 ad=29.9p as=37.4p pd=90.7u ps=113.4u m=3
Vm_plv67x4 vout n6 0
XC6 n6 0 n6 n6 sg13_lv_pmos w=1072u l=4u ng=16 ad=182p as=205p pd=541.4u ps=609.1u m=1

* sg13_lv_pmos in depletion: gate on VOUT, source, drain and n-well on VSS
Vm_pdep70x4 vout n7 0
XC7 0 n7 0 0 sg13_lv_pmos w=560u l=4u ng=8 ad=95.2p as=119p pd=282.7u ps=353.4u m=2
Vm_pdep70x16 vout n8 0
XC8 0 n8 0 0 sg13_lv_pmos w=70u l=16u ng=1 ad=23.8p as=23.8p pd=140.7u ps=140.7u m=4

* thick oxide: sg13_hv_pmos in depletion, sg13_hv_nmos in inversion, sg13_hv_svaricap in
* accumulation (gates on VOUT, well on VSS; one device, 156 um2 of gate)
Vm_phv70x4 vout n9 0
XC9 0 n9 0 0 sg13_hv_pmos w=560u l=4u ng=8 ad=95.2p as=119p pd=282.7u ps=353.4u m=2
Vm_nhv70x16 vout n10 0
XC10 0 n10 0 0 sg13_hv_nmos w=70u l=16u ng=1 ad=23.8p as=23.8p pd=140.7u ps=140.7u m=4
Vm_svar vout n11 0
XC11 n11 0 n11 0 sg13_hv_svaricap w=9.74u l=0.8u Nx=10

.control
set num_threads=1
echo "vin_v = $&vdd"
set names = ( nlv70x16 plv10x4 plv17x4 plv22x4 plv22x8 plv67x4 pdep70x4 pdep70x16 phv70x4 nhv70x16 svar )
set areas = ( 2240 3840 4352 4224 4224 4288 4480 4480 4480 4480 155.84 )
foreach v 0.30 0.45 0.60
  alter VB dc = $v
  ac lin 1 1meg 1meg
  set tag = c030
  if $v > 0.4
    set tag = c045
  end
  if $v > 0.5
    set tag = c060
  end
  let k = 0
  foreach n $names
    let k = k + 1
    set a = $areas[$&k]
    let c = imag(i(vm_$n))/(2*pi*1meg)/$a*1e15
    echo "$n{}_$tag = $&c"
  end
end
op
let k = 0
foreach n $names
  let k = k + 1
  set a = $areas[$&k]
  let leak = i(vm_$n)/$a*1e12
  echo "$n{}_leak060 = $&leak"
end
.endc
.end
