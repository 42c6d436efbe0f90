.subckt ds_comparator VIN VSS CLK INP INN BELOW

* tail
MT TAIL CLK TS VIN sg13_lv_pmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; current-limited, so the pair runs near weak inversion for pre-gain; 0.65u behind the stop took 10 ns for 1 mV at slow

* tail stop
* The tail is fed through two crossed stacks gated by OP and ON. Once the winning output
* passes about VIN - |Vtp| the feed stops, so TAIL, PP, PN and that output end 0.25-0.33 V
* below VIN and the pair's channel is not refilled to full VSG: 0.148 pJ a decision at typ
* against 0.355 with the tail on to VIN. That output still ends well above the SR latch's
* threshold, and the nmos latch holds the other low.
MSP1 ts1 OP VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; short L stops late enough for a quick SR latch: 0.26u took 10.2 ns for 1 mV at slow
MSN1 TS ON ts1 VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; ON below OP here, OP below ON in the other stack: equal loads
MSN2 ts2 ON VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one stack of two left 0.5 mV of offset
MSP2 TS OP ts2 VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair
MIP PP GP TAIL VIN sg13_lv_pmos w=24u l=0.67u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; 16 um2: 0.55 mV a device at 2.2 mV um; W/L 36 keeps the pre-gain at fast, 32u/0.5u took 9.7 ns at slow
MIN PN INN TAIL VIN sg13_lv_pmos w=24u l=0.67u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; FB side, matched to MIP

* cross-coupled pmos
MLP OP ON PP VIN sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 um2: 4u took 10 fC more a decision for 2-6% less sigma at fast; short L keeps the cascodes fast, 1.5 um doubled the offset
MLN ON OP PN VIN sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to MLP

* nmos latch
MNP OP ON VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 um2: 2.8 mV a device before the pre-gain; 3 um2 gained nothing at fast, 2u/0.5u raised sigma 1.7x there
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
CWOP OP VSS 2.5f ; 20 um to the SR latch, 5 um to the stop stacks
CWON ON VSS 2.5f ; as CWOP
CWTS TS VSS 0.5f ; 5 um from the stop stacks to MT
CWGP GP VSS 5f ; as the divider's FB wire, keeps both gates alike
.ends ds_comparator
