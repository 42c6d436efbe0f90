.subckt ds_comparator VIN VSS CLK INP INN BELOW

* tail
MT TAIL CLK VIN VIN sg13_lv_pmos w=0.65u l=1u ng=1 as=0.221p ad=0.221p ps=1.98u pd=1.98u ; current-limited, so the pair runs near weak inversion for pre-gain; 8.6 ns for 1 mV at slow, 0.5u took 9.8 ns

* input pair
MIP PP GP TAIL VIN sg13_lv_pmos w=24u l=0.67u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; 16 um2: 0.55 mV a device at 2.2 mV um; W/L 36 keeps the pre-gain at fast, 32u/0.5u took 9.7 ns at slow
MIN PN INN TAIL VIN sg13_lv_pmos w=24u l=0.67u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; FB side, matched to MIP

* cross-coupled pmos
MLP OP ON PP VIN sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2 um2; short L keeps the cascodes fast, 1.5 um doubled the offset
MLN ON OP PN VIN sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to MLP

* nmos latch
MNP OP ON VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 um2: 2.8 mV a device before the pre-gain; 3 um2 gained nothing at fast
MNN ON OP VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to MNP

* reset
MROP OP CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; tens of fF in 50 ns: minimum device
MRON ON CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as MROP

* sr latch
XSR1 BELOW OP QB VIN VSS sg13g2_nor2_1 ; both inputs low in reset: holds
XSR2 QB ON BELOW VIN VSS sg13g2_nor2_1 ; ON, the FB side winning, sets BELOW

* reference network
* INP reaches its gate through the impedance that FB sees through the divider (R*C about
* 2.9 us, then the mux gate), so the pair's kick leaves nearly the same mean on both gates.
XRR1 INP r1 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0 ; 20 units of 28.5 kohm as the divider's: 570 kohm, tracks its corner
XRR2 r1 r2 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XRR3 r2 r3 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XRR4 r3 r4 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XRR5 r4 r5 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XRR6 r5 r6 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XRR7 r6 r7 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XRR8 r7 r8 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XRR9 r8 r9 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XRR10 r9 r10 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XRR11 r10 r11 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XRR12 r11 r12 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XRR13 r12 r13 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XRR14 r13 r14 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XRR15 r14 r15 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XRR16 r15 r16 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XRR17 r16 r17 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XRR18 r17 r18 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XRR19 r18 r19 VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XRR20 r19 REFF VSS rhigh w=1e-6 l=19.2e-6 m=1 b=0
XCREF REFF VSS cap_cmim w=58.0u l=58.0u m=1 ; 5.07 pF, between the taps' 5.6 and 4.9 pF: mean offset +0.3 mV at T1, -0.6 mV at T0 (typ)
MNR REFF VIN GP VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; copy of the divider's mux NMOS, always on
MPR REFF VSS GP VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy of the divider's mux PMOS, always on

* wire estimates
CWPP PP VSS 1f ; 10 um of Metal1/Metal2
CWPN PN VSS 1f ; as CWPP
CWOP OP VSS 2f ; 20 um to the SR latch
CWON ON VSS 2f ; as CWOP
CWGP GP VSS 5f ; as the divider's FB wire, keeps both gates alike
.ends ds_comparator
