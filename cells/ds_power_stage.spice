* ds_power_stage -- reconfigurable series-parallel switched-capacitor power stage
* (nine switches, two flying capacitors, output capacitor), after the improved
* series-parallel topology of "Front End of a 900 MHz RFID for Biological Sensing"
* (R. Ahmed, PhD dissertation, Oklahoma State University, 2015), section 3.5, table 3.2.
*
*   phi1 (charge):    CF1, CF2 in parallel between VIN and VOUT     (S1 S2 S3 S4)
*   phi2, gain 1/2:   CF1, CF2 in parallel between VOUT and VSS     (S5 S6 S7 S8)
*   phi2, gain 2/3:   CF1, CF2 in series  between VOUT and VSS      (S5 S9 S8)
* COUT takes part in both phases. Parked state: phi2.
*
* Gate ports: G1, G2 active low (PMOS); G3, G4, G5 drive the NMOS halves and G3B, G4B,
* G5B the PMOS halves of the transmission gates S3, S4, S5 (active low, switched in the
* 0.60 V range only, held at VIN in the 0.45 V range by ds_drivers).
*
* Why transmission gates on S3, S4, S5 (architecture risk 1, measured): an sg13_lv_nmos with
* VGS = VIN - VOUT = 0.48 V and VSB = VOUT = 0.60 V at ss, 0 C has 25.7 kohm per 10 um of
* width (build/tables/ron_nmos.txt row 272: ss VGS=0.48 VSB=0.60 RW=257299 ohm*um), so S3
* alone would need about 250 um for 1 kohm; an sg13_lv_pmos with VSG = 0.60 V and its n-well at
* VIN has 5.5 kohm per 10 um (ron_pmos.txt row 92: ss VSG=0.60 body=VIN RW=55526). At 0.45 V
* the NMOS half is strong (ron_nmos.txt row 247: ss VGS=0.63 VSB=0.45 RW=7691, 0.77 kohm per
* 10 um) and the PMOS half is left off.
* Tables: `make tables` (sizing/ron.py), R_on*W at VDS = 20 mV, L = 0.13 um.
* Every PMOS n-well sits at VIN: the T and B nodes never rise above VIN, so no junction
* is forward biased at any phase edge.
*
* Path budgets (architecture: tau = R*CF <= 20 ns at slow; CF = 12.6 pF at cap_bcs):
*   phi1, 0.60 V, ss: S1 0.17 k + (S3n 16 k || S3p 1.15 k) = 1.24 kohm -> 15.6 ns
*   phi2, 0.60 V, ss: S5 1.55 k + S9 0.21 k + S8 0.05 k = 1.81 kohm with CF/2 -> 11.4 ns
*   phi1, 0.45 V, ss: S1 0.17 k + S3n 0.48 k -> 8.2 ns;  phi2: S5n 0.96 k + S7 0.03 k -> 12.5 ns
* Ground switches S7, S8 are at most a third of S5, S6, S9 at every corner and at start-up
* (design review L1): at start-up every switch has full VIN drive, so W7 >= 3.3*W5n, W6 and
* W8 >= 3.3*W6: S5n, S6 8u; S7, S8 28u. In regulation the ratio is larger still.
*
* Junction areas: fingers of 4 um (8 um for the widest), diffusion 0.34 um long; drain
* strips ng/2, source strips ng/2+1, so ad = W/2*0.34u, as = W*(ng/2+1)/ng*0.34u.
.subckt ds_power_stage VIN VOUT VSS G1 G2 G3 G4 G5 G6 G7 G8 G9 G3B G4B G5B

* S1 T1-VIN, phi1, PMOS (VSG = VIN: ron_pmos.txt row 108, RW=2726 at ss): 16u -> 0.17 kohm
XS1  T1 G1 VIN VIN sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=10.7u ps=16.0u
* S2 T2-VIN, phi1, same as S1
XS2  T2 G2 VIN VIN sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=10.7u ps=16.0u
* S3 B1-VOUT, phi1: NMOS half 16u (0.45 V range, ron_nmos.txt row 247: 0.48 kohm at ss)
XS3N B1 G3 VOUT VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=10.7u ps=16.0u
*    PMOS half 48u (0.60 V range, ron_pmos.txt row 92: 1.16 kohm at ss, n-well at VIN)
XS3P B1 G3B VOUT VIN sg13_lv_pmos w=48u l=0.13u ng=6 ad=8.16p as=10.9p pd=26.0u ps=34.7u
* S4 B2-VOUT, phi1: as S3
XS4N B2 G4 VOUT VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=10.7u ps=16.0u
XS4P B2 G4B VOUT VIN sg13_lv_pmos w=48u l=0.13u ng=6 ad=8.16p as=10.9p pd=26.0u ps=34.7u
* S5 T1-VOUT, phi2, both ranges: NMOS half 8u (0.45 V range: VGS 0.63 V, VSB 0.45 V,
*    0.96 kohm at ss; no wider, see S7/S8), PMOS half 32u (0.60 V range: 1.7 kohm at ss,
*    VSG 0.60 V, well at VIN; path budget above)
XS5N T1 G5 VOUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=5.3u ps=10.7u
XS5P T1 G5B VOUT VIN sg13_lv_pmos w=32u l=0.13u ng=4 ad=5.44p as=8.16p pd=18.7u ps=28.0u
* S6 T2-VOUT, phi2, 0.45 V range only: NMOS 8u (VGS 0.63 V, VSB 0.45 V: 0.96 kohm at ss)
XS6  T2 G6 VOUT VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=5.3u ps=10.7u
* S7 B1-VSS, phi2, 0.45 V range: NMOS at full VIN drive, 28u. At start-up (VOUT near 0) S5n
*    and S6 have full VIN drive too, so the ratio is one of widths: the bottom plate falls to
*    about -VIN*W5/(W5+W7) = -1.08*8/36 = -0.24 V; 28u keeps it above -0.25 V (design review L1).
*    In regulation: ron_nmos.txt row 172 (VGS=1.08, RW=717): 0.026 kohm at ss.
XS7  B1 G7 VSS VSS sg13_lv_nmos w=28u l=0.13u ng=4 ad=4.76p as=7.14p pd=16.0u ps=24.0u
* S8 B2-VSS, phi2, both ranges: 28u, as S7 against S6 at start-up (and <= S9/3 in regulation)
XS8  B2 G8 VSS VSS sg13_lv_nmos w=28u l=0.13u ng=4 ad=4.76p as=7.14p pd=16.0u ps=24.0u
* S9 B1-T2, phi2, 0.60 V range: node at VOUT/2, VGS 0.78 V, VSB 0.30 V (ron_nmos.txt row 222,
*    RW=2086): 10u -> 0.21 kohm at ss
XS9  B1 G9 T2 VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=6.0u ps=12.0u

* Flying capacitors: 14 pF each (architecture budget: gain 2/3 carries >= 48 uA at slow),
* cap_cmim 1.5 fF/um2 -> 9333 um2 as four 48.3 um squares (unit size for the layout).
* Bottom plate (MINUS) on the B node, which swings less than the T node.
XCF1A T1 B1 cap_cmim w=48.3u l=48.3u
XCF1B T1 B1 cap_cmim w=48.3u l=48.3u
XCF1C T1 B1 cap_cmim w=48.3u l=48.3u
XCF1D T1 B1 cap_cmim w=48.3u l=48.3u
XCF2A T2 B2 cap_cmim w=48.3u l=48.3u
XCF2B T2 B2 cap_cmim w=48.3u l=48.3u
XCF2C T2 B2 cap_cmim w=48.3u l=48.3u
XCF2D T2 B2 cap_cmim w=48.3u l=48.3u
* Output capacitor: 700 pF (architecture: ripple budget at fast, 0.45 V, 40 uA),
* 466,700 um2 as ten 216 um squares; bottom plate on VSS.
XCO0 VOUT VSS cap_cmim w=216u l=216u
XCO1 VOUT VSS cap_cmim w=216u l=216u
XCO2 VOUT VSS cap_cmim w=216u l=216u
XCO3 VOUT VSS cap_cmim w=216u l=216u
XCO4 VOUT VSS cap_cmim w=216u l=216u
XCO5 VOUT VSS cap_cmim w=216u l=216u
XCO6 VOUT VSS cap_cmim w=216u l=216u
XCO7 VOUT VSS cap_cmim w=216u l=216u
XCO8 VOUT VSS cap_cmim w=216u l=216u
XCO9 VOUT VSS cap_cmim w=216u l=216u

* Estimates until extraction (plain C, not devices):
* MIM bottom plate (Metal5) to substrate, about 1% of the MIM capacitance: 0.14 pF on B1, B2.
CBP1 B1 VSS 140f
CBP2 B2 VSS 140f
* Wires from the switches to the capacitor arrays, about 100 um of Metal4/5 each: 50 fF.
CWT1 T1 VSS 50f
CWT2 T2 VSS 50f
CWB1 B1 VSS 50f
CWB2 B2 VSS 50f
.ends ds_power_stage
