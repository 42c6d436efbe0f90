* ds_divider -- compensated rhigh feedback divider with a tap for each range
*
* Ports: VIN (mux supply), VSS, VOUT (divided node), RANGE (static, 0 = 0.45 V range,
*        1 = 0.60 V range), FB (to ds_comparator INN).
*
* 85 equal rhigh units (28.5 kohm each at typical, 2.42 Mohm in all, 0.25 uA at 0.60 V,
* 0.19 uA at 0.45 V; slow res_wcs 3.2 Mohm, fast res_bcs 1.6 Mohm) plus one dummy unit at each end.
* Taps, counted in units from VSS (move a tap: change the node in its mux line and the
* segment counts below, then the three caps follow from the .params):
*   T0 = n58 (RANGE=0): FB/VOUT = 58/85 = 0.68235, trip VOUT = 0.30/0.68235 = 0.4397 V
*        (0.45 V setpoint - 10.3 mV; design review O2)
*   T1 = n43 (RANGE=1): FB/VOUT = 43/85 = 0.50588, trip VOUT = 0.30/0.50588 = 0.5930 V
*        (0.60 V setpoint - 7.0 mV)
* Compensation (design review O3, B1): a cap_cmim across each segment, C = KC/units (equal
* R*C, KC*R_unit = 100 pF * 28.5 kohm = 2.85 us), corrected for the extra capacitance to VSS at
* each tap (second round), so that the high-frequency division equals the DC ratio:
*   node T1: CB*15 = (CC + CX1)*43  ->  CC = KC/43 - CX1
*   node T0: CA*27 = CB*15 + CX0*58 ->  CA = (KC + 58*CX0)/27,   CB = KC/15
* CX0, CX1: MIM bottom plate on the tap (estimate, 2%), the tap's mux junctions, and half of
* FB's own load (comparator gate, wire), which sits on whichever tap is selected: the other half
* is the residual error (about 1% of the step at either tap). Without the correction FB
* followed only 86% (T0) and 77% (T1) of a VOUT step at once (first round, blk_fb_step).
* Capacitance seen at the tap: T0 about 5.8 pF, T1 about 4.5 pF (typ), both >= 4 pF.
* A kick of q at FB leaves q/C there: 5 fC -> about 1 mV, common-mode with INP's own MIM in
* ds_comparator (5.07 pF).
* rhigh substrate capacitance: r3_cmc carries it (ca 90 aF/um^2, cp 25 aF/um, a1/a2 p1/p2 set
* by the kit's rhigh subcircuit; ngspice AC run of one unit: 0.933 fF at every corner), so no
* estimate is added for it (the first cut's CSUB* estimates counted it twice).
* Unit size: rhigh 0.5 um wide (ratio sigma: r3_cmc smm_rsh scales with area; 85 units in
* series average it), l = 8.7 um -> 28.5 kohm (ngspice run of one unit at tt/res_typ: 28.49 kohm;
* ss/res_wcs 37.80 kohm; ff/res_bcs 18.74 kohm).
* MIM density 1.505 fF/um^2 (ngspice run: 30 um x 30 um cap_cmim = 1.355 pF at cap_typ);
* square plates, side = sqrt(C/1.505f).

.subckt ds_divider VIN VSS VOUT RANGE FB
.param kc=100e-12        ; segment R*C constant in units of pF*unit: >= 4 pF at either tap at cap_bcs
.param na=27 nb=15 nc=43 ; units in segments A (T0..VOUT), B (T1..T0), C (VSS..T1)
.param cden=1.505e-3     ; cap_cmim F/m^2 (measured, see header)
.param cx0=0.175e-12 ; extra C at T0: CBPA 82 fF + mux junctions ~10 fF + half of FB's ~170 fF (comparator gate ~110 fF, other mux, CWFB)
.param cx1=0.235e-12 ; extra C at T1: CBPB 133 fF + mux junctions ~15 fF + half of FB's ~170 fF; fitted to blk_fb_step (first round 86%/77%)

* ---- resistor string: 85 equal units, bulk (bn) to the substrate -------------------------
XR1 n1 VSS VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0  ; segment C (units 1-43) starts
XR2 n2 n1 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR3 n3 n2 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR4 n4 n3 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR5 n5 n4 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR6 n6 n5 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR7 n7 n6 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR8 n8 n7 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR9 n9 n8 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR10 n10 n9 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR11 n11 n10 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR12 n12 n11 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR13 n13 n12 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR14 n14 n13 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR15 n15 n14 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR16 n16 n15 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR17 n17 n16 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR18 n18 n17 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR19 n19 n18 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR20 n20 n19 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR21 n21 n20 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR22 n22 n21 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR23 n23 n22 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR24 n24 n23 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR25 n25 n24 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR26 n26 n25 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR27 n27 n26 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR28 n28 n27 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR29 n29 n28 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR30 n30 n29 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR31 n31 n30 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR32 n32 n31 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR33 n33 n32 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR34 n34 n33 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR35 n35 n34 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR36 n36 n35 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR37 n37 n36 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR38 n38 n37 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR39 n39 n38 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR40 n40 n39 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR41 n41 n40 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR42 n42 n41 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR43 n43 n42 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR44 n44 n43 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0  ; segment B (units 44-58) starts above tap T1 = n43
XR45 n45 n44 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR46 n46 n45 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR47 n47 n46 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR48 n48 n47 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR49 n49 n48 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR50 n50 n49 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR51 n51 n50 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR52 n52 n51 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR53 n53 n52 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR54 n54 n53 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR55 n55 n54 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR56 n56 n55 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR57 n57 n56 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR58 n58 n57 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR59 n59 n58 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0  ; segment A (units 59-85) starts above tap T0 = n58
XR60 n60 n59 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR61 n61 n60 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR62 n62 n61 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR63 n63 n62 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR64 n64 n63 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR65 n65 n64 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR66 n66 n65 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR67 n67 n66 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR68 n68 n67 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR69 n69 n68 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR70 n70 n69 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR71 n71 n70 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR72 n72 n71 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR73 n73 n72 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR74 n74 n73 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR75 n75 n74 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR76 n76 n75 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR77 n77 n76 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR78 n78 n77 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR79 n79 n78 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR80 n80 n79 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR81 n81 n80 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR82 n82 n81 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR83 n83 n82 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR84 n84 n83 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XR85 VOUT n84 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
* dummies at the ends of the string (same unit, both ends on the neighbouring end node)
XRDB VSS VSS VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0   ; bottom dummy: edge unit matching for XR1
XRDT VOUT VOUT VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0 ; top dummy: edge unit matching for XR85

* ---- compensation: one cap_cmim per segment, C = kc/units (equal R*C) ----------------------
* bottom plate (MINUS, the lower metal) on the lower-voltage node of each segment
XCA VOUT n58 cap_cmim w={sqrt((kc+(nb+nc)*cx0)/na/cden)} l={sqrt((kc+(nb+nc)*cx0)/na/cden)} m=1 ; 4.08 pF across 27 units: (KC + 58*CX0)/27
XCB n58 n43 cap_cmim w={sqrt(kc/nb/cden)} l={sqrt(kc/nb/cden)} m=1  ; 6.67 pF across 15 units
XCC n43 VSS cap_cmim w={sqrt((kc/nc-cx1)/cden)} l={sqrt((kc/nc-cx1)/cden)} m=1  ; 2.09 pF across 43 units: KC/43 - CX1

* ---- estimated parasitics (plain C, estimates until extraction) ---------------------------
* rhigh to substrate: in the r3_cmc model already (see header); no estimate here.
* MIM bottom plate (Metal5) to substrate: about 2% of the MIM value (plate over field oxide
* plus fringe), on each MINUS node.
CBPB n43 VSS 133f    ; estimate: 2% of XCB 6.67 pF
CBPA n58 VSS 82f     ; estimate: 2% of XCA 4.08 pF
* wire from the taps to the mux and from the mux to the comparator input
CWFB FB VSS 5f       ; estimate: 50 um of Metal2

* ---- tap mux: transmission gates, supply VIN -----------------------------------------------
* FB sits at 0.30 V: the NMOS carries the gate (VGS = VIN - 0.30 >= 0.78 V at slow); the PMOS
* (VSG = 0.30 V, nearly off) is kept for a full transmission gate if the taps move up.
* Sized against the comparator's kickback, not the tap impedance: the input PMOS dumps about
* 50 fC onto FB when its channel forms; FB's own node (gate ~170 fF) must hand it to the
* 5 pF tap capacitance within a fraction of a ns: R_on ~1.5 kohm at slow, tau ~0.3 ns.
* ds_comparator repeats this gate (always on) on its INP side, so both inputs see the same path.
XINV RANGEB RANGE VIN VSS sg13g2_inv_1               ; RANGE inverter: static, smallest cell
MN0 n58 RANGEB FB VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; T0 on when RANGE=0; 8 um, min L: R_on ~1.5 kohm at slow
MP0 n58 RANGE FB VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; T0 partner; small: nearly off at 0.30 V
MN1 n43 RANGE FB VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; T1 on when RANGE=1; as MN0
MP1 n43 RANGEB FB VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; T1 partner; as MP0
.ends ds_divider
