* ds_nonoverlap -- two-phase non-overlapping clock for the Dasher-Step power stage
*
* GCLK high -> PHI1 high; GCLK low -> PHI2 high; both low for the non-overlap time between them.
* Parked (GCLK low at rest): GCLKB = 1 forces N1 = 0, so PHI1 = 0 and PHI2 = 1: one stable state.
*
* Two cross-coupled NOR2 (N1 = NOR(GCLKB, F2), N2 = NOR(GCLK, F1)), each followed by a
* four-stage delay tap N -> A -> B -> C -> F whose output F feeds the other NOR; PHI is F
* buffered by G and E, so the drivers' load and E's sharp edge stay out of the feedback.
* The non-overlap is the RISING delay of the tap: stages A and C pull down through a short
* switch in series with a starving NMOS (W = 0.15 um, L = 5 um, gate at VIN: it never switches,
* so its gate costs no energy) into a ~3 fF MOS capacitor; every other edge is fast, so PHI
* falls soon after GCLK (turn-off) and only the turn-on waits. Long-channel NMOS current at
* full gate drive changes little between ss/0 C/1.08 V and ff/85 C/1.32 V (build/tables/gmid.txt
* "ss nmos L=1 VGS=1.05" vs "ff nmos L=1 VGS=1.30": cold raises the mobility), which holds the
* non-overlap in 1..5 ns: blk_deadtime gives 1.31-1.36 ns fast, 1.39-1.45 typical, 2.23-2.32 slow
* at the switch gates. The stages after a slow node (B, D) are minimum size to keep their
* crowbar current small (docs/failures-drv.md).
* Static CMOS only: no static current (leakage only). Runs once per granted pump (gated clock).
* Sizes: 0.3 um NMOS / 0.6 um PMOS or minimum 0.15 / 0.3 at L = 0.13 (Wp = 2 Wn as in
* build/tables/inv_delay.txt).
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
XA1r A1s VIN VSS VSS sg13_lv_nmos w=0.15u l=5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u       $ starving source, gate at VIN (never switches): a few uA; L = 5 um tuned in blk_deadtime (4 um gave 1.22 ns at fast)
XA1p A1 N1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u       $ fast recovery on turn-off
XA1c VSS A1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ MOS capacitor ~3 fF (inverted while high): delay load that outweighs wiring
* tap B: fast inverter
XB1n B1 A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum: its input A edge is slow, so its crowbar current is kept small
XB1p B1 A1 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u    $ minimum (Wp = 2 Wn); load ~2 fF
* tap C: slow fall, fast rise (as A)
XC1n C1 B1 C1s VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ pull-down switch, short
XC1r C1s VIN VSS VSS sg13_lv_nmos w=0.15u l=5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u       $ starving source, gate at VIN (never switches): a few uA; L = 5 um tuned in blk_deadtime (4 um gave 1.22 ns at fast)
XC1p C1 B1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC1c VSS C1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ MOS capacitor ~3 fF (inverted while high): delay load that outweighs wiring
* tap D: feedback to the PHI2 NOR (one NOR input + wire)
XD1n F1 C1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum: slow input, small crowbar; drives one NOR input and G
XD1p F1 C1 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* G, E: PHI1 output buffer (non-inverting), drives the two PHI1 NAND2 inputs of ds_drivers plus wire
XG1n H1 F1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ buffer G: sharp edge into E, no crowbar in E
XG1p H1 F1 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XE1n PHI1 H1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u   $ PHI output: ~8 fF (NAND2 inputs + ~5 fF wire est.) in ~0.1 ns
XE1p PHI1 H1 VIN VIN sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* ---- PHI2 side: N2 = NOR(GCLK, F1), same taps
XN2a N2 GCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2b N2 F1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP2a M2 GCLK VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XP2b N2 F1 M2 VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XA2n A2 N2 A2s VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ pull-down switch, short
XA2r A2s VIN VSS VSS sg13_lv_nmos w=0.15u l=5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u       $ starving source, gate at VIN (never switches): a few uA; L = 5 um tuned in blk_deadtime (4 um gave 1.22 ns at fast)
XA2p A2 N2 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XA2c VSS A2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ MOS capacitor ~3 fF (inverted while high): delay load that outweighs wiring
XB2n B2 A2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum: its input A edge is slow, so its crowbar current is kept small
XB2p B2 A2 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u    $ minimum (Wp = 2 Wn); load ~2 fF
XC2n C2 B2 C2s VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ pull-down switch, short
XC2r C2s VIN VSS VSS sg13_lv_nmos w=0.15u l=5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u       $ starving source, gate at VIN (never switches): a few uA; L = 5 um tuned in blk_deadtime (4 um gave 1.22 ns at fast)
XC2p C2 B2 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC2c VSS C2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u           $ MOS capacitor ~3 fF (inverted while high): delay load that outweighs wiring
XD2n F2 C2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum: slow input, small crowbar; drives one NOR input and G
XD2p F2 C2 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XG2n H2 F2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ buffer G: sharp edge into E, no crowbar in E
XG2p H2 F2 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XE2n PHI2 H2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u   $ PHI2 output: three NAND2 inputs + the delay stage of ds_drivers + wire
XE2p PHI2 H2 VIN VIN sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

.ends ds_nonoverlap
