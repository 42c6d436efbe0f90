* ds_comparator -- PMOS-input StrongARM latch comparator with a NOR SR latch
*
* Ports: VIN (supply), VSS, CLK (0/VIN, 10 MHz), INP (VREF, 0.30 V), INN (FB, about 0.30 V),
*        BELOW (0/VIN).
* Timing: reset (OP, ON discharged, tail off) while CLK is high; evaluates on the CLK falling
* edge; the SR latch holds BELOW = (INN < INP) until the next falling edge.
* No static current: in reset the tail is off; in evaluation the latch ends with one side at
* VIN and the other at VSS, both stacks cut off.
*
* PMOS input: the 0.30 V inputs leave VSG = VIN - 0.30 >= 0.78 V on the pair at 1.08 V.
* Offset (target sigma_os 1.3 mV at FB, systematic 1 mV). Kit mismatch, read from
* sg13g2_moslv_mod_mismatch.lib: delvto = agauss(0, A/sqrt(m*W*L[um^2]), 1), one sigma,
* A = 2.2 mV*um (lv PMOS), 3.9 mV*um (lv NMOS); plus factuo (beta) 0.33 %*um / 0.5 %*um and
* W, L of 4 nm / 2 nm absolute (not scaled by area: 0.4 % of beta at L = 0.5 um).
* The latch devices count after division by the pre-amplification gain G = Vtn*gm/Id of the
* pair: the tail limits the current so the pair is in moderate inversion (G ~ 6, first cut ~2).
*
* Energy: the pair's channel charge is the floor. After each decision TAIL rises to VIN and
* both input channels form with VSG = VIN - 0.30 V: about 5.5 fC per um^2 of input gate at
* typ (probe runs: 2 x 10 um^2 -> 2 x 2.5 um^2 saved 0.10 pJ). 0.15 pJ needs the pair's
* overdrive cut after the decision (open; see docs/notes-comp.md).
*
* Measured (second round, blk_comp_delay, nominal; comp, 40 samples): see docs/notes-comp.md.
*
* Polarity: INN lower -> MIN conducts more -> PN rises first -> ON (INN side) goes to VIN
* -> S = ON sets BELOW.

.subckt ds_comparator VIN VSS CLK INP INN BELOW

* ---- StrongARM core, clocked straight from the CLK pin (second round: the two-inverter
* buffer cost 20 fJ a cycle and is gone; the pin sees the tail gate and two reset gates, ~3 fF)
* tail: on while CLK is low (evaluation). Long and narrow on purpose: it limits the integration
* current to ~10 uA (typ), so the input pair runs in moderate inversion (gm/Id ~ 15-20, against
* ~5 with a hard switch) and the pre-amplification gain Vtn*gm/Id before the NMOS latch fires
* is ~6 instead of ~2 (probe runs, typ: sigma_os 2.8 -> 1.2 mV)
MT TAIL CLK VIN VIN sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.5/1: ~10 uA typ; 1u/0.13u (first cut) forced strong inversion in the pair
* input pair: W*L = 8 um^2 each (Pelgrom 2.2 mV*um -> 0.78 mV a device, 1.10 mV the pair);
* W/L = 12.5 for gm/Id; area held to 8 um^2 because the pair's channel charge (TAIL rises to
* VIN after every decision) is the largest part of the energy: 10 um^2 cost +0.03 pJ for no
* offset gain (docs/failures-comp.md, second round)
MIP PP GP TAIL VIN sg13_lv_pmos w=10u l=0.8u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; input + (VREF); 8 um^2, W/L 12.5
MIN PN INN TAIL VIN sg13_lv_pmos w=10u l=0.8u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; input - (FB); matched to MIP
* cross-coupled PMOS (cascodes of the pair during integration): 1 um^2 each; 1u/0.5u (0.5 um^2)
* raised sigma_os from 1.18 to 1.44 mV (probe runs, typ)
MLP OP ON PP VIN sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 um^2: 2.2 mV a device before division by the gain
MLN ON OP PN VIN sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to MLP
* cross-coupled NMOS latch: 0.5 um^2 each (3.9 mV*um -> 5.5 mV a device, divided by the gain
* of ~6 before it counts); 8u/0.5u (first cut) was 4x the output-node capacitance: slower
* and 0.08 pJ more a decision
MNP OP ON VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.5 um^2; small output nodes for energy
MNN ON OP VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to MNP
* reset switches: discharge OP, ON while CLK is high; smallest devices (tens of fF in 50 ns).
* PP and PN have no reset of their own: they fall through MLP/MLN to about |Vtp|, both alike.
MROP OP CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset OP; min size
MRON ON CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reset ON; min size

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
* (no substrate estimate on REFF: r3_cmc already carries 0.93 fF a unit, ngspice AC run)
MNR REFF VIN GP VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; copy of the divider's mux NMOS, always on
MPR REFF VSS GP VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; copy of the divider's mux PMOS, always on
* estimated wire loads on the core nodes
CWPP PP VSS 1f   ; estimate: 10 um of Metal1/Metal2
CWPN PN VSS 1f   ; estimate: 10 um of Metal1/Metal2
CWOP OP VSS 2f   ; estimate: 20 um to the SR latch
CWGP GP VSS 5f   ; estimate: as CWFB in ds_divider (mux to gate), keeps both inputs alike
CWON ON VSS 2f   ; estimate: 20 um to the SR latch
.ends ds_comparator
