* ds_comparator -- PMOS-input StrongARM latch comparator with a NOR SR latch
*
* Ports: VIN (supply), VSS, CLK (0/VIN, 10 MHz), INP (VREF, 0.30 V), INN (FB, about 0.30 V),
*        BELOW (0/VIN).
* Timing: reset (all internal nodes discharged, tail off) while CLK is high; evaluates on the
* CLK falling edge; the SR latch holds BELOW = (INN < INP) until the next falling edge.
* No static current: in reset the tail is off; in evaluation the latch ends with one side at
* VIN and the other at VSS, both stacks cut off.
*
* PMOS input: the 0.30 V inputs leave VSG = VIN - 0.30 >= 0.78 V on the pair at 1.08 V.
* Offset: sigma_os target 1.3 mV at FB (second review, issue 4). Kit mismatch
* (sg13g2_moslv_mismatch.lib): delvto sigma = A/sqrt(W*L), A = 2.2 mV*um (lv PMOS), 3.9 mV*um
* (lv NMOS). Input pair 4 um x 2.5 um = 10 um^2 -> 0.70 mV a device, 0.98 mV for the pair;
* the latch devices add the rest after division by the pre-amplification gain.
*
* Measured (blk_comp_delay, nominal): 1 mV decided in 7.2 ns at slow, 5.1 ns at typical;
* 0.20 pJ a 1 mV decision at slow, 0.32 pJ at typical (over the 0.15 pJ budget: open).
* Offset (comp, slow, 40 samples): sigma 1.79 mV, mean -0.99 mV.
*
* Polarity: INN lower -> MIN conducts more -> PN rises first -> ON (INN side) goes to VIN
* -> S = ON sets BELOW.

.subckt ds_comparator VIN VSS CLK INP INN BELOW

* ---- clock buffer: two inverters, so the CLK pin sees one small gate and the core gets a
* sharp edge from the 1 ns, 100 ohm external clock
XCK1 CLKB CLK VIN VSS sg13g2_inv_1   ; CLK inverter: smallest cell, 1 input load on CLK
XCK2 CLKI CLKB VIN VSS sg13g2_inv_1  ; drives tail gate + 4 reset gates (about 12 fF)

* ---- StrongARM core -------------------------------------------------------------------
* tail: on while CLKI is low (evaluation); sets the integration current
MT TAIL CLKI VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; min L for a hard switch; 1 um: 2 um cost 5% more energy for no speed (1 mV at slow, 7.1 ns either way)
* input pair: W*L = 10 um^2 each (Pelgrom, 0.70 mV a device); L = 2.5 um >= 0.5 um
MIP PP GP TAIL VIN sg13_lv_pmos w=4u l=2.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; input + (VREF); 10 um^2 for sigma_vt 0.70 mV
MIN PN INN TAIL VIN sg13_lv_pmos w=4u l=2.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; input - (FB); matched to MIP
* cross-coupled PMOS (cascodes of the pair during integration)
MLP OP ON PP VIN sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 um^2; L = 1.5 um was tried and raised sigma_os from 1.8 to 3.2 mV (docs/failures-comp.md)
MLN ON OP PN VIN sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to MLP
* cross-coupled NMOS latch: W*L = 4 um^2 (3.9 mV*um / 2 = 1.95 mV a device before division)
MNP OP ON VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 4 um^2 for matching (1.95 mV a device before division); L = 0.5 um: faster than 4u/1u at the same gate area
MNN ON OP VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matched to MNP
* reset switches: discharge OP, ON while CLKI is high; smallest devices (100 fF-class nodes
* in 50 ns). PP and PN have no reset of their own: they fall through MLP/MLN to about |Vtp|,
* both alike, so no decision is remembered (their resets, commented out, gave the same energy).
*MRPP (not fitted) PP CLKI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset PP; min size
*MRPN (not fitted) PN CLKI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset PN; min size
MROP OP CLKI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset OP; min size
MRON ON CLKI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset ON; min size

* ---- NOR SR latch: S = ON (INN side), R = OP; both low in reset -> hold -------------------
XSR1 BELOW OP QB VIN VSS sg13g2_nor2_1   ; Q = NOR(R, QB); smallest cell, equal load on OP/ON
XSR2 QB ON BELOW VIN VSS sg13g2_nor2_1   ; QB = NOR(S, Q)

* ---- kickback: INP sees the same source impedance as FB ---------------------------------
* FB's source is the compensated divider's Thevenin: R_th || C_th with R_th*C_th = 2.85 us
* (T0: 525 kohm, 5.43 pF; T1: 605 kohm, 4.71 pF), then the 8 um mux gate. INP gets the same:
* 20 rhigh units of the divider's size (570 kohm, tracks its corner), 5.07 pF (the mean of the
* taps' capacitance), then an always-on copy of the mux gate. The kick of the input pair
* (its channel forms at each evaluation) is then common-mode in size and in recovery.
XRR1 INP r1 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0   ; 20 units of 28.5 kohm: R_ref*C_ref = 570k*5.07p = 2.89 us
XRR2 r1 r2 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XRR3 r2 r3 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XRR4 r3 r4 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XRR5 r4 r5 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XRR6 r5 r6 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XRR7 r6 r7 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XRR8 r7 r8 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XRR9 r8 r9 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XRR10 r9 r10 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XRR11 r10 r11 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XRR12 r11 r12 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XRR13 r12 r13 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XRR14 r13 r14 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XRR15 r14 r15 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XRR16 r15 r16 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XRR17 r16 r17 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XRR18 r17 r18 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XRR19 r18 r19 VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XRR20 r19 REFF VSS rhigh w=0.5e-6 l=8.7e-6 m=1 b=0
XCREF REFF VSS cap_cmim w=58.0u l=58.0u m=1   ; 5.07 pF at 1.505 fF/um^2; bottom plate on VSS
CSUBR REFF VSS 10f                           ; estimate: rhigh substrate, 10 units x 0.93 fF
MNR REFF VIN GP VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; copy of the divider's mux NMOS, always on
MPR REFF VSS GP VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; copy of the divider's mux PMOS, always on
* estimated wire loads on the core nodes
CWPP PP VSS 1f   ; estimate: 10 um of Metal1/Metal2
CWPN PN VSS 1f   ; estimate: 10 um of Metal1/Metal2
CWOP OP VSS 2f   ; estimate: 20 um to the SR latch
CWGP GP VSS 5f   ; estimate: as CWFB in ds_divider (mux to gate), keeps both inputs alike
CWON ON VSS 2f   ; estimate: 20 um to the SR latch
.ends ds_comparator
