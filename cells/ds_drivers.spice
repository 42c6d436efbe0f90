* ds_drivers -- decode and gate drivers for the nine switches of ds_power_stage
*
* RANGE = 0: gain 1/2 (0.45 V); RANGE = 1: gain 2/3 (0.60 V). Static CMOS on VIN, no static path.
*   phase 1 (PHI1):  G1 = G2 = NOT PHI1 (PMOS S1, S2)         G3 = G4 = PHI1 (NMOS halves of S3, S4)
*                    G3B = G4B = NOT (PHI1 AND RANGE)         (PMOS halves of S3, S4; at VIN when RANGE = 0)
*   phase 2 (PHI2):  G8 = PHI2, G7 = PHI2 AND NOT RANGE       ground switches: EARLY (no extra delay)
*                    G5 = PHI2, G6 = PHI2 AND NOT RANGE, G9 = PHI2 AND RANGE, G5B = NOT (PHI2 AND RANGE)
*                    LATE: from PHI2D, PHI2 through an edge-selective delay (rise ~0.5 ns later at
*                    typical, fall only ~2 fast stages later), so S7/S8 close first (design review L1)
*                    while the turn-off of S5/S6/S9 is hardly delayed (keeps the phase-2 -> phase-1
*                    non-overlap of ds_nonoverlap).
* Every path: NAND2 (the decode; tied to VIN where there is nothing to decode, so all paths see
* the same first stage) -> final inverter (positive outputs), or NAND2 -> inverter -> final
* (negative outputs G1, G2, G3B, G4B, G5B). The extra inverter drives only 3-6 fF, ~30-50 ps:
* the paths of a phase agree to that (benches/blk_deadtime.sp prints the spread: <= 0.08 ns
* phase 1, <= 0.15 ns among the late phase-2 gates, at slow).
*
* Final stages: edge(10-90%) ~ edge_C100(Wn) * C/100 fF, build/tables/inv_delay.txt
* "ss VIN=1.08 Wn=1 Wp=2 C100" (rise 0.51 ns, fall 0.47 ns per 100 fF per um of Wn). Aim ~0.5 ns at
* ss (bar: 2 ns), since slower edges cost non-overlap and faster ones cost energy in the chains.
* Assumed loads (ds_power_stage, L = 0.13 um; build/tables/cgate.txt, tt) plus ~5 fF wire each (est.):
*   G1, G2   S1/S2 PMOS 16u, d=s=b=VIN   1.44 fF/um -> 23 fF + 5 = 28 fF
*   G3, G4   S3n/S4n NMOS 16u at VOUT    1.40 fF/um -> 22 fF + 5 = 27 fF
*   G3B, G4B S3p/S4p PMOS 48u at VOUT    1.10 fF/um -> 53 fF + 5 = 58 fF
*   G5       S5n NMOS 8u   19 fF          G5B  S5p PMOS 32u  35 + 5 = 40 fF
*   G6       S6 NMOS 8u    19 fF          G7   S7 NMOS 28u (source 0, 1.69 fF/um) 47 + 5 = 52 fF
*   G8       S8 NMOS 28u (source 0) 47 + 5 = 52 fF     G9  S9 NMOS 10u  14 + 5 = 19 fF
* (S5n, S6 went from 16u to 8u and S7, S8 from 8u/16u to 28u for the start-up bottom-plate
* limit, design review L1; the G5/G6 finals were kept, the G7/G8 finals scaled with their load)
* NAND2: NMOS 0.4u + 0.4u in series, PMOS 0.4u parallel: input ~1.3 fF, so PHI1 sees 2 inputs and
* PHI2 3 inputs + the delay stage (~8 fF with wire, driven by ds_nonoverlap's 0.6/1.2 output).
* Junction areas: W * 0.34 um, perimeter 2 * (W + 0.34 um) (single finger); series nodes the same.

.subckt ds_drivers VIN VSS PHI1 PHI2 RANGE G1 G2 G3 G4 G5 G6 G7 G8 G9 G3B G4B G5B

* ---- RANGE complement (static)
XRBn RB RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ static: minimum-ish
XRBp RB RANGE VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ static: minimum-ish

* ================= phase 1 =================
* K1 = NAND2(PHI1, VIN) = NOT PHI1; drives the G1/G2 pre-inverter and the G3, G4 finals (~5 fF)
XK1na K1 PHI1 K1s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u    $ NAND2 stack, 2x0.4u ~ one 0.2u device: light load on PHI1
XK1nb K1s VIN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u    $ tied on: same first stage as the decoded paths
XK1pa K1 PHI1 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK1pb K1 VIN VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u     $ tied off: matches the NAND2 output capacitance
* G3, G4 = NOT K1 (2 stages from PHI1), 27 fF each
XG3n G3 K1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       $ 27 fF: fall ~0.47*0.27/0.3 = 0.42 ns at ss
XG3p G3 K1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u       $ rise ~0.51*0.27/0.3 = 0.46 ns at ss
XG4n G4 K1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       $ as G3
XG4p G4 K1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* G1, G2 = NOT PHI1 (3 stages): pre-inverter P1 drives two finals (~3 fF)
XP1n P1 K1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       $ light pre-stage, ~40 ps at tt
XP1p P1 K1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG1n G1 P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       $ 28 fF: S1 turn-on edge ~0.44 ns at ss
XG1p G1 P1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u       $ S1 turn-off edge ~0.48 ns at ss
XG2n G2 P1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       $ as G1
XG2p G2 P1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* K1R = NAND2(PHI1, RANGE); G3B, G4B = NOT (PHI1 AND RANGE) (3 stages), 58 fF each
XK1Rna K1R PHI1 K1Rs VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ NAND2, as K1
XK1Rnb K1Rs RANGE VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK1Rpa K1R PHI1 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK1Rpb K1R RANGE VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XQ1n Q1 K1R VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u      $ pre-stage drives two 0.6/1.2 finals (~6 fF)
XQ1p Q1 K1R VIN VIN sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XG3Bn G3B Q1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u    $ 58 fF: S3p turn-on edge ~0.47*0.58/0.6 = 0.45 ns at ss
XG3Bp G3B Q1 VIN VIN sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u    $ turn-off edge ~0.49 ns at ss
XG4Bn G4B Q1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u    $ as G3B
XG4Bp G4B Q1 VIN VIN sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* ================= phase 2, early: ground switches S8, S7 =================
* K2 = NAND2(PHI2, VIN); G8 = NOT K2, 52 fF
XK2na K2 PHI2 K2s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK2nb K2s VIN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK2pa K2 PHI2 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK2pb K2 VIN VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XG8n G8 K2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u       $ 52 fF: ~0.4 ns edges at ss; strong ground switch closes first
XG8p G8 K2 VIN VIN sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
* K2B = NAND2(PHI2, NOT RANGE); G7 = NOT K2B, 52 fF
XK2Bna K2B PHI2 K2Bs VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK2Bnb K2Bs RB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK2Bpa K2B PHI2 VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK2Bpb K2B RB VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XG7n G7 K2B VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u     $ 52 fF: ~0.4 ns edges at ss
XG7p G7 K2B VIN VIN sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u

* ================= phase 2, late: PHI2D =================
* Edge-selective delay: PHI2 rising -> DL falls through a long NMOS into a MOS capacitor (slow);
* PHI2 falling -> DL rises through a short PMOS (fast). PHI2D = NOT DL. The starving NMOS has its
* gate at VIN (no switching charge); the slow DL edge meets only a minimum inverter (small crowbar).
XDLn DL PHI2 DLs VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     $ pull-down switch, short
XDLr DLs VIN VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u       $ starving source, gate at VIN (never switches): sets the lead of G7/G8: L = 2 um gives 0.50 fast / 0.61 typ / 0.89 slow ns (3 um: 0.76 typ)
XDLp DL PHI2 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u      $ fast: turn-off of S5/S6/S9 not delayed
XDLc VSS DL VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u         $ MOS capacitor ~3 fF, delay load that outweighs wiring
XDDn PHI2D DL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum: slow input DL, small crowbar; drives three NAND2 inputs (~4 fF)
XDDp PHI2D DL VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* K5 = NAND2(PHI2D, VIN); G5 = NOT K5, 27 fF
XK5na K5 PHI2D K5s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK5nb K5s VIN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK5pa K5 PHI2D VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK5pb K5 VIN VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XG5n G5 K5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       $ 27 fF: ~0.45 ns edges at ss
XG5p G5 K5 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* K6 = NAND2(PHI2D, NOT RANGE); G6 = NOT K6, 27 fF
XK6na K6 PHI2D K6s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK6nb K6s RB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK6pa K6 PHI2D VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK6pb K6 RB VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XG6n G6 K6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       $ 27 fF, as G5
XG6p G6 K6 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* K9 = NAND2(PHI2D, RANGE); G9 = NOT K9 (19 fF); G5B = NOT (PHI2D AND RANGE) via pre-inverter Q5 (40 fF)
XK9na K9 PHI2D K9s VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK9nb K9s RANGE VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK9pa K9 PHI2D VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XK9pb K9 RANGE VIN VIN sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XG9n G9 K9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       $ 19 fF: ~0.3 ns edges at ss
XG9p G9 K9 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XQ5n Q5 K9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u       $ light pre-stage (one 0.4/0.8 final, ~2.5 fF)
XQ5p Q5 K9 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XG5Bn G5B Q5 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u    $ 40 fF: S5p turn-on edge ~0.47 ns at ss
XG5Bp G5B Q5 VIN VIN sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u    $ turn-off ~0.51 ns at ss

.ends ds_drivers
