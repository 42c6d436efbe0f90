* ds_power_stage
.subckt ds_power_stage VIN VOUT VSS G1 G2 G3 G4 G5 G6 G7 G8 G9 G3B G4B G5B G9T

* The PMOS halves (G3B, G4B, G5B) switch only in the 0.60 V range. Every n-well is on VIN, since
* T and B never rise above VIN. R_on: build/tables/ron_*.txt at ss, VDS = 20 mV.

* input switches
XS1  T1 G1 VIN VIN sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=10.7u ps=16.0u   ; VSG = VIN: 0.17 kohm at ss
XS2  T2 G2 VIN VIN sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=10.7u ps=16.0u   ; as S1

* bottom plates to VOUT, phi1
* An NMOS alone would need about 250 um at ss in the 0.60 V range (VGS 0.48 V, VSB 0.60 V:
* 25.7 kohm per 10 um), so S3 and S4 are transmission gates.
XS3N B1 G3 VOUT VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=10.7u ps=16.0u   ; 0.45 V range: 0.48 kohm at ss
XS3P B1 G3B VOUT VIN sg13_lv_pmos w=48u l=0.13u ng=6 ad=8.16p as=10.9p pd=26.0u ps=34.7u  ; 0.60 V range: 1.16 kohm at ss, tau with S1 15.6 ns
XS4N B2 G4 VOUT VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=10.7u ps=16.0u   ; as S3N
XS4P B2 G4B VOUT VIN sg13_lv_pmos w=48u l=0.13u ng=6 ad=8.16p as=10.9p pd=26.0u ps=34.7u  ; as S3P

* top plates to VOUT, phi2
XS5N T1 G5 VOUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=5.3u ps=10.7u     ; 0.96 kohm at ss; no wider, S7 must stay 3x stronger
XS5P T1 G5B VOUT VIN sg13_lv_pmos w=32u l=0.13u ng=4 ad=5.44p as=8.16p pd=18.7u ps=28.0u  ; 0.60 V range: 1.7 kohm at ss, tau of the series stack 11.4 ns
XS6  T2 G6 VOUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=5.3u ps=10.7u     ; 0.45 V range only, as S5N

* ground switches and the series switch, phi2
* At start-up S5N and S6 have full drive too, so B falls to about -VIN*W5/(W5+W7) = -0.24 V.
XS7  B1 G7 VSS VSS sg13_lv_nmos w=28u l=0.13u ng=4 ad=4.76p as=7.14p pd=16.0u ps=24.0u    ; 3.5x S5N: B1 stays above -0.25 V at start-up
XS8  B2 G8 VSS VSS sg13_lv_nmos w=28u l=0.13u ng=4 ad=4.76p as=7.14p pd=16.0u ps=24.0u    ; as S7 against S6, and under a third of S9
XS9  B1 G9 T2 VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=6.0u ps=12.0u        ; node at VOUT/2, VGS 0.78 V: 0.21 kohm at ss
XS9B B1 GB T2 VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=3.8u ps=6.8u          ; gain 1/3, phi1, gate at T2 + 0.81 VIN: 48 uA pumping at slow (boot)

* S9's bootstrap (gain 1/3; design review D1). G9T is high in phi1 at gain 1/3 and low
* otherwise. While it is low, CB charges to VIN (MP1 from VIN, MN1 to VSS) and GB is held at
* VSS. When it rises, MN5 pulls X to CB's bottom plate, MP2 puts CB's top plate on GB, and MN4,
* gated by GB itself, puts the bottom plate on T2, S9B's source: GB = T2 + VIN, so S9B's VGS is
* VIN and its VGD at most VIN, since B1 >= T2 in phi1 (B1 = VIN, T2 = 0 at start-up). GB rises
* above VIN (1.86 V at fast, benches/boot.sp on the extracted stage), so its pull-down is a
* cascode (MN2, gate on VIN) and the PMOS on CT sit in an n-well of their own on CT.
XCB  CT CBN cap_cmim w=12u l=12u                                                             ; 0.22 pF: GB - T2 = 0.81 VIN at the end of phi1 (boot, extracted)
XMP1 CT GB VIN CT sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        ; recharges CB in phi2
XMP2 GB X CT CT sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u          ; CT onto GB while X is low
XMP3 X GB CT CT sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       ; holds MP2 off; weak, MN5 overrides it
XMN5 X G9T CBN VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       ; pulls X down: MP2 on
XMN4 CBN GB T2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u       ; CB's bottom plate onto T2
XMN1 CBN G9TB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    ; bottom plate to VSS first, so CT - GB stays within VIN
XMN2 GB VIN GY VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       ; cascode: GY stays under VIN - VT
XMN3 GY G9TB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       ; GB's pull-down under the cascode, as wide as MN2
XIBp G9TB G9T VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; G9T's complement
XIBn G9TB G9T VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; minimum: drives MN1's and MN3's gates, about 3 fF

* flying capacitors
* Bottom plate on B, which swings less than T.
XCF1A T1 B1 cap_cmim w=48.3u l=48.3u   ; 14 pF in four units: 48 uA at slow in the 0.60 V range
XCF1B T1 B1 cap_cmim w=48.3u l=48.3u
XCF1C T1 B1 cap_cmim w=48.3u l=48.3u
XCF1D T1 B1 cap_cmim w=48.3u l=48.3u
XCF2A T2 B2 cap_cmim w=48.3u l=48.3u   ; equal to CF1: the gain 2/3 stack splits VOUT between them
XCF2B T2 B2 cap_cmim w=48.3u l=48.3u
XCF2C T2 B2 cap_cmim w=48.3u l=48.3u
XCF2D T2 B2 cap_cmim w=48.3u l=48.3u

* output capacitor
* MIM part: 24 units of 74 um (MIM.g allows 75 um), 8.23 pF each, 197 pF, 131,000 um2 of the
* IP's 174,800 um2 of MIM. MOS part under the MIM units: 48 devices of 70 x 16 um, 53,760 um2 of
* gate, 10.9-11.7 fF/um2 at VGS 0.45 V over tt/27, ss/0, ff/85 (AC run of this geometry), so
* 805 pF at typical, 846 pF at fast with cap_wcs, 763 pF at slow with cap_bcs. Gate leakage:
* 0.15 uA at tt/0.45 V, 1.03 uA at ff/85 C/0.45 V, 3.42 uA at ff/85 C/0.60 V.
XCO VOUT VSS cap_cmim w=74u l=74u m=24                                                          ; bottom plate on VSS
XCM VSS VOUT VSS VSS sg13_lv_nmos w=70u l=16u ng=1 ad=23.8p as=23.8p pd=140.7u ps=140.7u m=48  ; channel RC Rsq*C'*L^2/12 = 2.5 ns at 10 kohm/sq (VGS 0.40 V, worst corner)
.ends ds_power_stage
