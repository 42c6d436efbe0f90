* ds_drivers
.subckt ds_drivers VIN VSS PHI1 PHI2 RANGE G1 G2 G3 G4 G5 G6 G7 G8 G9 G3B G4B G5B

* Every path starts with a NAND2, its second input tied to VIN where nothing is decoded, so the
* paths of a phase see the same first stage. Final edges: rise 0.51 ns and fall 0.47 ns per
* 100 fF per um of Wn at ss (build/tables/inv_delay.txt, C100 rows); switch gate charge from
* build/tables/cgate.txt at tt.

* range complement
XRBn RB RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      ; static, two NAND2 inputs
XRBp RB RANGE VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* phase 1 decode: K1 = NOT PHI1
XK1na K1 PHI1 K1s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u     ; 0.4u stack: ~1.3 fF on PHI1
XK1nb K1s VIN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u     ; tied on
XK1pa K1 PHI1 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK1pb K1 VIN VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u      ; tied off, same output load as a decoding NAND2

* G3, G4: NMOS halves of S3, S4 (16u at VOUT, 22 fF)
XG3n G3 K1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; fall ~0.35 ns at ss
XG3p G3 K1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u        ; rise ~0.37 ns at ss
XG4n G4 K1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; as G3
XG4p G4 K1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* G1, G2: S1, S2 (PMOS 16u, 23 fF), one stage more
XP1n P1 K1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; two finals, ~40 ps at tt
XP1p P1 K1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG1n G1 P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; S1 turn-on edge ~0.36 ns at ss
XG1p G1 P1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u        ; S1 turn-off edge ~0.39 ns at ss
XG2n G2 P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; as G1
XG2p G2 P1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* G3B, G4B: PMOS halves of S3, S4 (48u, 53 fF), at VIN in the 0.45 V range
XK1Rna K1R PHI1 K1Rs VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  ; as K1
XK1Rnb K1Rs RANGE VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK1Rpa K1R PHI1 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK1Rpb K1R RANGE VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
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

* G7: ground switch S7 (28u, 47 fF), 0.45 V range only
XK2Bna K2B PHI2 K2Bs VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK2Bnb K2Bs RB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK2Bpa K2B PHI2 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK2Bpb K2B RB VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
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

* G6: S6 (8u at VOUT, 11 fF), 0.45 V range only
XK6na K6 PHI2D K6s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK6nb K6s RB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK6pa K6 PHI2D VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK6pb K6 RB VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XG6n G6 K6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; as G5
XG6p G6 K6 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* G9, G5B: S9 (10u, 14 fF) and the PMOS half of S5 (32u, 35 fF), 0.60 V range only
XK9na K9 PHI2D K9s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK9nb K9s RANGE VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK9pa K9 PHI2D VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK9pb K9 RANGE VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XG9n G9 K9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; edges ~0.25 ns at ss
XG9p G9 K9 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XQ5n Q5 K9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u        ; one 0.4/0.8 final, ~2.5 fF
XQ5p Q5 K9 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG5Bn G5B Q5 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u     ; S5P turn-on edge ~0.41 ns at ss
XG5Bp G5B Q5 VIN VIN sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u     ; S5P turn-off edge ~0.45 ns at ss

.ends ds_drivers
