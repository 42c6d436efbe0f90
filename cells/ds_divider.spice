* ds_divider: compensated rhigh feedback divider with a tap for each range
.subckt ds_divider VIN VSS VOUT RANGE1 RANGE0 FB
* Each segment has a cap_cmim across it in inverse proportion to its resistance (equal R*C),
* so FB follows a VOUT step at once and holds the comparator's kick. The two caps at the taps
* are corrected for the other capacitance there (cx0, cx1), so the division at high frequency
* equals the DC ratio:  CA*27 = CB*15 + cx0*58,  CB*15 = (CC + cx1)*43.
.param kc=100e-12     ; pF*units: R*C = kc*R_unit = 2.85 us; >= 4 pF at either tap at cap_bcs
.param na=27 nb=15 nc=43  ; units in segments A (T0 to VOUT), B (T1 to T0), C (VSS to T1)
.param cden=1.505e-3  ; cap_cmim F/m2, from a 30 um square at cap_typ
.param cx0=0.26e-12   ; at T0: bottom plate 85 fF, mux 10 fF, half of FB's 170 fF, the units' substrate; fitted: FB follows 99.9% of a step
.param cx1=0.39e-12   ; at T1: bottom plate 133 fF, mux 15 fF, half of FB's 170 fF, the units' substrate; fitted: 99.1%

* resistor string, 85 units from VSS
* 1 um x 19.2 um: 28.5 kohm; four times the area of 0.5 x 8.7 um halves the ratio's sigma
XR1 n1 VSS VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0  ; segment C
XR2 n2 n1 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR3 n3 n2 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR4 n4 n3 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR5 n5 n4 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR6 n6 n5 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR7 n7 n6 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR8 n8 n7 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR9 n9 n8 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR10 n10 n9 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR11 n11 n10 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR12 n12 n11 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR13 n13 n12 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR14 n14 n13 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR15 n15 n14 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR16 n16 n15 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR17 n17 n16 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR18 n18 n17 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR19 n19 n18 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR20 n20 n19 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR21 n21 n20 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR22 n22 n21 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR23 n23 n22 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR24 n24 n23 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR25 n25 n24 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR26 n26 n25 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR27 n27 n26 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR28 n28 n27 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR29 n29 n28 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR30 n30 n29 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR31 n31 n30 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR32 n32 n31 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR33 n33 n32 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR34 n34 n33 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR35 n35 n34 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR36 n36 n35 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR37 n37 n36 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR38 n38 n37 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR39 n39 n38 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR40 n40 n39 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR41 n41 n40 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR42 n42 n41 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR43 n43 n42 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR44 n44 n43 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0  ; segment B, above T1 = n43
XR45 n45 n44 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR46 n46 n45 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR47 n47 n46 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR48 n48 n47 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR49 n49 n48 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR50 n50 n49 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR51 n51 n50 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR52 n52 n51 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR53 n53 n52 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR54 n54 n53 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR55 n55 n54 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR56 n56 n55 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR57 n57 n56 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR58 n58 n57 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR59 n59 n58 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0  ; segment A, above T0 = n58
XR60 n60 n59 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR61 n61 n60 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR62 n62 n61 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR63 n63 n62 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR64 n64 n63 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR65 n65 n64 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR66 n66 n65 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR67 n67 n66 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR68 n68 n67 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR69 n69 n68 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR70 n70 n69 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR71 n71 n70 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR72 n72 n71 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR73 n73 n72 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR74 n74 n73 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR75 n75 n74 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR76 n76 n75 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR77 n77 n76 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR78 n78 n77 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR79 n79 n78 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR80 n80 n79 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR81 n81 n80 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR82 n82 n81 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR83 n83 n82 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR84 n84 n83 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XR85 VOUT n84 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
* dummies: the end units see a neighbour on both sides
XRDB VSS VSS VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XRDT VOUT VOUT VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0

* compensation, bottom plate on the lower node
XCA VOUT n58 cap_cmim w={sqrt((kc+(nb+nc)*cx0)/na/cden)} l={sqrt((kc+(nb+nc)*cx0)/na/cden)} m=1  ; 4.26 pF
XCB n58 n43 cap_cmim w={sqrt(kc/nb/cden)} l={sqrt(kc/nb/cden)} m=1  ; 6.67 pF
XCC n43 VSS cap_cmim w={sqrt((kc/nc-cx1)/cden)} l={sqrt((kc/nc-cx1)/cden)} m=1  ; 1.94 pF

* estimated parasitics
CBPB n43 VSS 133f     ; MIM bottom plate, 2% of XCB
CBPA n58 VSS 85f      ; MIM bottom plate, 2% of XCA
CWFB FB VSS 5f        ; 50 um of Metal2 from the mux

* tap mux
* The input pair dumps about 50 fC on FB when its channel forms; the NMOS hands it to the
* tap's 5 pF within 0.3 ns. The PMOS halves stay nearly off at 0.30 V and complete the gates
* should a tap move up. ds_comparator repeats this gate on INP. At gain 1/3 (RANGE1 RANGE0 =
* 10) FB is VOUT itself through a third gate of the same size, so the kick meets the same gate.
* Decode, static: S12 selects T0 (00 and 11), S23 T1 (01), S13 VOUT (10); SxxB the complements.
XNR1 NR1 RANGE1 VIN VSS sg13g2_inv_1  ; static: the smallest cells
XNR0 NR0 RANGE0 VIN VSS sg13g2_inv_1
XD23 S23B RANGE0 NR1 VIN VSS sg13g2_nand2_1
XD13 S13B RANGE1 NR0 VIN VSS sg13g2_nand2_1
XI23 S23 S23B VIN VSS sg13g2_inv_1
XI13 S13 S13B VIN VSS sg13g2_inv_1
XD12 S12 S23B S13B VIN VSS sg13g2_and2_1
XI12 S12B S12 VIN VSS sg13g2_inv_1
MN0 n58 S12 FB VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    ; T0 at gain 1/2; 1.5 kohm at slow
MP0 n58 S12B FB VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; T0 partner
MN1 n43 S23 FB VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u    ; T1 at gain 2/3
MP1 n43 S23B FB VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; T1 partner
MN2 VOUT S13 FB VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; VOUT at gain 1/3, as the tap gates
MP2 VOUT S13B FB VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; VOUT partner
.ends ds_divider
