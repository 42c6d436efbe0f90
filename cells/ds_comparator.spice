.subckt ds_comparator VIN VSS CLK INP INN BELOW

* tail
MT TAIL CLK TS VIN sg13_lv_pmos w=0.8u l=1.7u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; current-limited, so the pair runs near weak inversion for pre-gain; 1.7 um: 9.3 ns at slow, 1.6 um cost 1% more at typ, 1.8 um took 9.6 ns

* tail stop
* The tail is fed through two crossed stacks gated by XP and XN, the full-swing copies of OP
* and ON. The winner's copy rises to VIN once that output leads the other by an NMOS
* threshold, so the feed stops at every corner with TAIL near 0.8 V. Gated by OP and ON
* themselves, the stacks stop only at VIN - |Vtp|, which the winner passes late at fast.
MSP1 ts1 XP VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; full-swing gates: a switch, 0.3u slowed slow by 0.1 ns for 2% at typ
MSN1 TS XN ts1 VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as MSP1
MSN2 ts2 XN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as MSP1
MSP2 TS XP ts2 VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as MSP1

* input pair
MIP PP GP TAIL VIN sg13_lv_pmos w=24u l=0.67u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; 16 um2: 0.55 mV a device at 2.2 mV um; W/L 36 keeps the pre-gain at fast, 32u/0.5u took 9.7 ns at slow
MIN PN INN TAIL VIN sg13_lv_pmos w=24u l=0.67u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u ; FB side, matched to MIP

* cross-coupled pmos
MLP OP ON PP VIN sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 um2: 4u took 10 fC more a decision for 2-6% less sigma at fast; short L keeps the cascodes fast, 1.5 um doubled the offset
MLN ON OP PN VIN sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to MLP

* nmos latch
MNP OP ON VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.5 um: 0.7 ns and 8% less at typ than 1 um, for sigma 2.36 against 1.73 mV at VOUT (fast, 0.60 V); 1.4u/0.5u gave 2.48
MNN ON OP VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to MNP

* reset
MROP OP CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; tens of fF in 50 ns: minimum device
MRON ON CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as MROP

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
CWOP OP VSS 1f ; 10 um to the detector
CWON ON VSS 1f ; as CWOP
CWTS TS VSS 0.5f ; 5 um from the stop stacks to MT
CWGP GP VSS 5f ; as the divider's FB wire, keeps both gates alike
* clock inverter
MCKN CLKB CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; drives two minimum gates
MCKP CLKB CLK VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as MCKN

* decision detector
* XPB and XNB are precharged to VIN in reset. Each pull-down has its source on the other
* output, so it conducts only once the latch has split OP and ON by a threshold: the rise
* of both outputs together cannot fire it and its own mismatch sets no part of the decision.
* The cross-coupled keepers leave no static path once one side has fallen.
MXPD XPB OP ON VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; differential, so small: 0.6u/1u put 5 fF more on each output, 8% more at typ and 0.6 ns at slow
MXND XNB ON OP VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as MXPD, equal loads on OP and ON
MXPK XPB XNB VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeper: holds the loser's side through the decision
MXNK XNB XPB VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as MXPK
MXPP XPB CLKB VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; precharge: about 2 fF in 50 ns
MXNP XNB CLKB VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as MXPP
MIPN XP XPB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; full-swing input: minimum device
MIPP XP XPB VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; raises XP, about 4 fF of stop and latch gates, within 0.3 ns at slow
MINN XN XNB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as MIPN
MINP XN XNB VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as MIPP

* sr latch
* Two NOR2 gates on XP and XN, smaller than the kit's nor2_1: with full-swing inputs no stack
* fights a slow output, and each flip charges about 4 fF less.
MSR1A BELOW XP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; XP, the VREF side winning, clears BELOW
MSR1B BELOW QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds
MSR1C sr1 XP VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; two in series raise BELOW and the controller's inverter within 0.3 ns at slow
MSR1D BELOW QB sr1 VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as MSR1C
MSR2A QB XN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; XN, the FB side winning, sets BELOW
MSR2B QB BELOW VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as MSR1B
MSR2C sr2 XN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as MSR1C
MSR2D QB BELOW sr2 VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as MSR1C
CWXP XP VSS 2.5f ; 20 um to the SR latch, 5 um to the stop stacks
CWXN XN VSS 2.5f ; as CWXP
.ends ds_comparator
