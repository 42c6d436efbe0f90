* ds_nonoverlap -- two-phase non-overlapping clock for the Dasher-Step power stage
*
* GCLK high -> PHI1 high; GCLK low -> PHI2 high; both low for the non-overlap time between them.
* Parked (GCLK low at rest): GCLKB = 1 forces N1 = 0, so PHI1 = 0 and PHI2 = 1: one stable state.
*
* Two cross-coupled NOR2 (N1 = NOR(GCLKB, F2), N2 = NOR(GCLK, F1)), each followed by a
* four-stage delay tap (A, B, C, D) whose output F feeds the other NOR; PHI is taken by a
* separate output inverter E from the tap's third node, so the load of the drivers does not
* slow the feedback. The non-overlap is the rising delay NOR -> A -> B -> C -> E:
* stages A and C pull down through a long, narrow NMOS (L = 2 um) into a MOS capacitor, the
* other edges are fast. Long-channel NMOS current changes only ~1.3x between ss/0 C/1.08 V
* and ff/85 C/1.32 V (build/tables/gmid.txt rows "ss nmos L=1 VGS=1.05" and "ff nmos L=1
* VGS=1.30"; cold raises the mobility), which holds the non-overlap inside 1..5 ns; the turn-off
* edge (N falling) passes A..E through short devices, so PHI falls soon after GCLK.
* Static CMOS only: no static current. Runs once per granted pump (gated clock).
* Sizes: minimum-ish 0.3 um NMOS / 0.6 um PMOS at L = 0.13 (Wp = 2 Wn as in
* build/tables/inv_delay.txt); the delay figures are from benches/blk_deadtime.sp.
* Junction areas: W * 0.34 um, perimeter 2 * (W + 0.34 um) (single finger).

.subckt ds_nonoverlap VIN VSS GCLK PHI1 PHI2

* ---- input inverter: GCLKB for the PHI1 NOR (one stage, ~40-80 ps: build/tables/inv_delay.txt FO4 rows)
XI0n GCLKB GCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ minimum-ish, drives two gates
XI0p GCLKB GCLK VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ Wp = 2 Wn, balanced edges

* ---- PHI1 side: N1 = NOR(GCLKB, F2)
XN1a N1 GCLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ parallel pull-down, fast turn-off of PHI1
XN1b N1 F2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ parallel pull-down
XP1a M1 GCLKB VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ series pull-up: its slowness is part of the non-overlap
XP1b N1 F2 M1 VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u       $ series pull-up
* tap A: slow fall (long NMOS), fast rise
XA1n A1 N1 A1s VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ pull-down switch, short
XA1r A1s VIN VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u       $ starving source, gate at VIN (never switches): ~5 uA, L tuned in blk_deadtime
XA1p A1 N1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u       $ fast recovery on turn-off
XA1c VSS A1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ MOS capacitor ~3 fF (inverted while high): delay load that outweighs wiring
* tap B: fast inverter
XB1n B1 A1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XB1p B1 A1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* tap C: slow fall, fast rise (as A)
XC1n C1 B1 C1s VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ pull-down switch, short
XC1r C1s VIN VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u       $ starving source, gate at VIN (never switches): ~5 uA, L tuned in blk_deadtime
XC1p C1 B1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC1c VSS C1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ MOS capacitor ~3 fF (inverted while high): delay load that outweighs wiring
* tap D: feedback to the PHI2 NOR (one NOR input + wire)
XD1n F1 C1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XD1p F1 C1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* E: PHI1 output, drives the two PHI1 NAND2 inputs of ds_drivers (~4 fF) plus wire (~5 fF est.)
XE1n PHI1 C1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u   $ 2x D: 10 fF in ~0.1 ns (inv_delay C100 Wn=1 rows scaled)
XE1p PHI1 C1 VIN VIN sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* ---- PHI2 side: N2 = NOR(GCLK, F1), same taps
XN2a N2 GCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2b N2 F1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP2a M2 GCLK VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XP2b N2 F1 M2 VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XA2n A2 N2 A2s VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ pull-down switch, short
XA2r A2s VIN VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u       $ starving source, gate at VIN (never switches): ~5 uA, L tuned in blk_deadtime
XA2p A2 N2 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XA2c VSS A2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ MOS capacitor ~3 fF (inverted while high): delay load that outweighs wiring
XB2n B2 A2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XB2p B2 A2 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC2n C2 B2 C2s VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ pull-down switch, short
XC2r C2s VIN VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u       $ starving source, gate at VIN (never switches): ~5 uA, L tuned in blk_deadtime
XC2p C2 B2 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC2c VSS C2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ MOS capacitor ~3 fF (inverted while high): delay load that outweighs wiring
XD2n F2 C2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XD2p F2 C2 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XE2n PHI2 C2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u   $ PHI2 drives three NAND2 inputs of ds_drivers
XE2p PHI2 C2 VIN VIN sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

.ends ds_nonoverlap
