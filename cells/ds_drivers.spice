* ds_drivers
.subckt ds_drivers VIN VSS PHI1 PHI2 RANGE1 RANGE0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G3B G4B G5B G9T

* Every path starts with a NAND2, its second input tied to VIN where nothing is decoded, so the
* paths of a phase see the same first stage. Final edges: rise 0.51 ns and fall 0.47 ns per
* 100 fF per um of Wn at ss (build/tables/inv_delay.txt, C100 rows); switch gate charge from
* build/tables/cgate.txt at tt.

* range decode, static: R23 (gain 2/3, RANGE1 RANGE0 = 01) and its complement N23; N13, low at
* gain 1/3 (10); 00 and 11 are gain 1/2
XNR1n NR1 RANGE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; static, minimum
XNR1p NR1 RANGE1 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNR0n NR0 RANGE0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNR0p NR0 RANGE0 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN23na N23 RANGE0 N23s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; static, as the phase NAND2s
XN23nb N23s NR1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XN23pa N23 RANGE0 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XN23pb N23 NR1 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XR23n R23 N23 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR23p R23 N23 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN13na N13 RANGE1 N13s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XN13nb N13s NR0 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XN13pa N13 RANGE1 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XN13pb N13 NR0 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XR13n R13 N13 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XR13p R13 N13 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* phase 1 decode: K1 = NOT PHI1
XK1na K1 PHI1 K1s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u     ; 0.4u stack: ~1.3 fF on PHI1
XK1nb K1s VIN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u     ; tied on
XK1pa K1 PHI1 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK1pb K1 VIN VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u      ; tied off, same output load as a decoding NAND2

* phase 1 decode for S2 and S3, off at gain 1/3: K1T = NOT (PHI1 AND N13)
XK1Tna K1T PHI1 K1Ts VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; as K1
XK1Tnb K1Ts N13 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK1Tpa K1T PHI1 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK1Tpb K1T N13 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* G3, G4: NMOS halves of S3, S4 (16u at VOUT, 22 fF)
XG3n G3 K1T VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; fall ~0.35 ns at ss
XG3p G3 K1T VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u        ; rise ~0.37 ns at ss
XG4n G4 K1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; as G3; on at every gain
XG4p G4 K1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* G1, G2: S1, S2 (PMOS 16u, 23 fF), one stage more; S2 from K1T, off at gain 1/3
XP1n P1 K1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; one final, ~30 ps at tt
XP1p P1 K1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG1n G1 P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; S1 turn-on edge ~0.36 ns at ss
XG1p G1 P1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u        ; S1 turn-off edge ~0.39 ns at ss
XP2n P2 K1T VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       ; as P1
XP2p P2 K1T VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG2n G2 P2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; as G1
XG2p G2 P2 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* G3B, G4B: PMOS halves of S3, S4 (48u, 53 fF), at VIN but at gain 2/3
XK1Rna K1R PHI1 K1Rs VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; as K1
XK1Rnb K1Rs R23 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK1Rpa K1R PHI1 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK1Rpb K1R R23 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XQ1n Q1 K1R VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u       ; two 0.6/1.2 finals, ~6 fF
XQ1p Q1 K1R VIN VIN sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XG3Bn G3B Q1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u     ; S3P turn-on edge ~0.41 ns at ss
XG3Bp G3B Q1 VIN VIN sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u     ; S3P turn-off edge ~0.45 ns at ss
XG4Bn G4B Q1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u     ; as G3B
XG4Bp G4B Q1 VIN VIN sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* G8: ground switch S8 (28u, source at VSS, 47 fF), straight from PHI2
XK2na K2 PHI2 K2s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK2nb K2s VIN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u     ; tied on
XK2pa K2 PHI2 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK2pb K2 VIN VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u      ; tied off
XG8n G8 K2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u        ; edges ~0.3 ns at ss
XG8p G8 K2 VIN VIN sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u

* G7: ground switch S7 (28u, 47 fF), gains 1/2 and 1/3
XK2Bna K2B PHI2 K2Bs VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK2Bnb K2Bs N23 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK2Bpa K2B PHI2 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK2Bpb K2B N23 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XG7n G7 K2B VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u      ; as G8
XG7p G7 K2B VIN VIN sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u

* edge-selective delay: PHI2D
* PHI2 rising pulls DL down through a starved stack into a MOS capacitor, so the late gates below
* turn on after G7 and G8; PHI2 falling lifts DL through a short PMOS, so they turn off at once.
XDLn DL PHI2 DLs VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      ; switch, short
XDLr DLs VIN VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u        ; gate at VIN never switches; its L sets the lead
XDLp DL PHI2 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u      ; fast turn-off of S5, S6, S9
XDLc VSS DL VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u          ; ~3 fF, outweighs the wiring on DL
XDDn PHI2D DL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u    ; minimum: slow input, small crowbar
XDDp PHI2D DL VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* G5: NMOS half of S5 (8u at VOUT, 11 fF)
XK5na K5 PHI2D K5s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK5nb K5s VIN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u     ; tied on
XK5pa K5 PHI2D VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK5pb K5 VIN VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u      ; tied off
XG5n G5 K5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; edges ~0.2 ns at ss
XG5p G5 K5 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* G6: S6 (8u at VOUT, 11 fF), gains 1/2 and 1/3
XK6na K6 PHI2D K6s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK6nb K6s N23 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK6pa K6 PHI2D VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK6pb K6 N23 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XG6n G6 K6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; as G5
XG6p G6 K6 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* G9, G5B: S9 (10u, 14 fF) and the PMOS half of S5 (32u, 35 fF), gain 2/3 only
XK9na K9 PHI2D K9s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK9nb K9s R23 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK9pa K9 PHI2D VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK9pb K9 R23 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XG9n G9 K9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; edges ~0.25 ns at ss
XG9p G9 K9 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XQ5n Q5 K9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; one 0.4/0.8 final, ~2.5 fF
XQ5p Q5 K9 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG5Bn G5B Q5 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u     ; S5P turn-on edge ~0.41 ns at ss
XG5Bp G5B Q5 VIN VIN sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u     ; S5P turn-off edge ~0.45 ns at ss

* G9T: S9's bootstrap (ds_power_stage), high in phi1 at gain 1/3; its load is MN5's gate and the
* stage's inverter, about 4 fF
XK9Tna K9T PHI1 K9Ts VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; as K1
XK9Tnb K9Ts R13 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK9Tpa K9T PHI1 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK9Tpb K9T R13 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XG9Tn G9T K9T VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       ; minimum final
XG9Tp G9T K9T VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

.ends ds_drivers
