* ds_nonoverlap: two-phase non-overlapping clock from GCLK, parked in PHI2
.subckt ds_nonoverlap VIN VSS GCLK PHI1 PHI2

* input inverter
XI0n GCLKB GCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; drives two gates
XI0p GCLKB GCLK VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; Wp = 2 Wn, balanced edges

* phi1 side: N1 = NOR(GCLKB, F2), then a tap whose rising delay is the non-overlap
* The taps' slow stages pull down through a starving NMOS with its gate at VIN, which never
* switches and so costs no energy; long-channel current moves little from ss/0 C/1.08 V to
* ff/85 C/1.32 V, which holds the non-overlap within 1-5 ns. GCLK low forces N1 low, so the
* parked state (PHI2 high) is the only stable one.
XN1a N1 GCLKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   ; parallel pull-down, fast turn-off of PHI1
XN1b N1 F2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      ; parallel pull-down
XP1a M1 GCLKB VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   ; series pull-up, part of the non-overlap
XP1b N1 F2 M1 VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u       ; series pull-up
* tap A: slow fall, fast rise
XA1n A1 N1 A1s VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      ; pull-down switch, short
XA1r A1s VIN VSS VSS sg13_lv_nmos w=0.15u l=6u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u       ; starving source, a few uA; with the 0.7 um capacitor, 1.3 ns at ff, 0 C, 1.32 V
XA1p A1 N1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u       ; fast recovery on turn-off
XA1c VSS A1 VSS VSS sg13_lv_nmos w=0.7u l=0.5u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u           ; MOS capacitor ~4 fF: outweighs wiring; 0.5 um gave 0.91 ns at ff, 0 C, 1.32 V
* tap B
XB1n B1 A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; minimum: slow input edge, small crowbar current
XB1p B1 A1 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; Wp = 2 Wn
* tap C: as A
XC1n C1 B1 C1s VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      ; pull-down switch, short
XC1r C1s VIN VSS VSS sg13_lv_nmos w=0.15u l=6u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u       ; starving source, a few uA; with the 0.7 um capacitor, 1.3 ns at ff, 0 C, 1.32 V
XC1p C1 B1 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC1c VSS C1 VSS VSS sg13_lv_nmos w=0.7u l=0.5u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u           ; MOS capacitor ~4 fF: outweighs wiring; 0.5 um gave 0.91 ns at ff, 0 C, 1.32 V
* tap D: feedback to the phi2 NOR
XD1n F1 C1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; minimum: slow input, small crowbar
XD1p F1 C1 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* phi1 output buffer
XG1n H1 F1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; sharp edge into E, no crowbar in E
XG1p H1 F1 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XE1n PHI1 H1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u   ; 8 fF of NAND2 inputs and wire in 0.1 ns
XE1p PHI1 H1 VIN VIN sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* phi2 side: N2 = NOR(GCLK, F1), same taps
XN2a N2 GCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN2b N2 F1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XP2a M2 GCLK VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XP2b N2 F1 M2 VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XA2n A2 N2 A2s VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      ; pull-down switch, short
XA2r A2s VIN VSS VSS sg13_lv_nmos w=0.15u l=6u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u       ; starving source, a few uA; with the 0.7 um capacitor, 1.3 ns at ff, 0 C, 1.32 V
XA2p A2 N2 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XA2c VSS A2 VSS VSS sg13_lv_nmos w=0.7u l=0.5u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u           ; MOS capacitor ~4 fF: outweighs wiring; 0.5 um gave 0.91 ns at ff, 0 C, 1.32 V
XB2n B2 A2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; minimum: slow input edge, small crowbar current
XB2p B2 A2 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u    ; Wp = 2 Wn
XC2n C2 B2 C2s VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      ; pull-down switch, short
XC2r C2s VIN VSS VSS sg13_lv_nmos w=0.15u l=6u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u       ; starving source, a few uA; with the 0.7 um capacitor, 1.3 ns at ff, 0 C, 1.32 V
XC2p C2 B2 VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XC2c VSS C2 VSS VSS sg13_lv_nmos w=0.7u l=0.5u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u           ; MOS capacitor ~4 fF: outweighs wiring; 0.5 um gave 0.91 ns at ff, 0 C, 1.32 V
XD2n F2 C2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; minimum: slow input, small crowbar
XD2p F2 C2 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XG2n H2 F2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   ; sharp edge into E, no crowbar in E
XG2p H2 F2 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XE2n PHI2 H2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u   ; three NAND2 inputs, the drivers' delay stage and wire
XE2p PHI2 H2 VIN VIN sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

.ends ds_nonoverlap
