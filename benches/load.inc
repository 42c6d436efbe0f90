* bench load on VOUT: a current-mirror sink set by the bench's reference current into NREF,
* and a chain of 8 sg13g2_inv_1 supplied from VOUT and driven at CHIN
.subckt ds_load VOUT NREF CHIN VSS
* sink
* The reference device's drain is held at VOUT by the bench's servo (BNG), so both devices see the
* same VDS: a diode-connected reference sat at VGS, and the copy drew 7-35% more than its
* reference at VOUT (DIBL in moderate inversion).
XMD NREF NG VSS VSS sg13_lv_nmos w=20u l=1u ng=4 ad=3.4p as=5.1p pd=12u ps=18u     ; Vdsat 0.1 V at 40 uA: holds its current down to 0.2 V
XMS SNK  NG VSS VSS sg13_lv_nmos w=20u l=1u ng=4 ad=3.4p as=5.1p pd=12u ps=18u     ; 1:1, L = 1 um for a flat output
BNG NG VSS V={min(1.2, max(0, 100*(v(NREF) - v(VOUT))))}                             ; NREF within 5 mV of VOUT: the copy within 0.3%
CNREF NREF VSS 100p                  ; servo pole: 2 ns at 40 uA; 10 pF still slowed start-up runs fourfold, none at all did reg
VSNK VOUT SNK 0                      ; sink current
VCHN VOUT VCH 0                      ; chain current
* chain
X1 C1 CHIN VCH VSS sg13g2_inv_1
X2 C2 C1 VCH VSS sg13g2_inv_1
X3 C3 C2 VCH VSS sg13g2_inv_1
X4 C4 C3 VCH VSS sg13g2_inv_1
X5 C5 C4 VCH VSS sg13g2_inv_1
X6 C6 C5 VCH VSS sg13g2_inv_1
X7 C7 C6 VCH VSS sg13g2_inv_1
X8 C8 C7 VCH VSS sg13g2_inv_1
.ends ds_load
