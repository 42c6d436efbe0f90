# Design notes

Short notes on each block: what sets its sizes and what it was checked with. The devices'
own reasons stand beside them in `cells/`; the figures of the sign-off run are in the README,
the block benches' in `build/blocks/all.txt` after `make blocks`.

## ds_power_stage

The nine switches and two 14 pF flying capacitors follow the switch table of the
series-parallel stage. S3, S4 and S5 are transmission gates, because an sg13_lv NMOS between a
bottom plate and VOUT has only VIN - VOUT of drive with VOUT of body bias in the 0.60 V range
(25.7 kohm per 10 um at ss). The PMOS halves switch only in the 0.60 V range. The ground
switches S7 and S8 are 28 um against 8 um for S5N and S6, so that at start-up, when every
switch has full drive, a bottom plate cannot fall below about -0.24 V.

COUT is 24 cap_cmim units of 74 um (197 pF, within the kit's 5,625 um2 a device and, with the
flying capacitors, divider and comparator, within 174,800 um2 of MIM) over sg13_lv_pmos
capacitance in the area under the units. The total at 0.45 V must not fall below that of the
earlier sg13_lv_nmos design (48 gates of 70 x 16 um: 763, 805 and 846 pF at slow, typical and
fast), because the ripple row at fast, 0.45 V has the least margin, and the MOS part must leak
at most 1 uA at ff, 85 C, 0.60 V, where the NMOS gates leaked 3.4 uA (64 pA/um2).

A thin-oxide PMOS in inversion (gate on VSS, source, drain and n-well on VOUT) leaks 19 pA/um2
there. Its VSG is only VOUT, and the kit's PMOS threshold rises with finger width, so fingers
wider than about 17 um lose capacitance at ss, 0.45 V (8.45 fF/um2 at 17 um, 8.10 at 22 um, 3.12
at 67 um). The leakage budget allows about 40,000 um2 of it. The rest of the area holds PMOS in
depletion (gate on VOUT, source, drain and n-well on VSS), 4.19 fF/um2 at ss, 0.45 V for 0.67
pA/um2; the 4 um length gives more than 16 um (3.72), because the overlap on source and drain
counts. The thick-oxide devices leak nothing that the models show but give 1.2 to 2.6 fF/um2 at
0.45 V, and the kit's MOS varactor (sg13_hv_svaricap, 4.5 fF/um2 of gate) comes in devices of
156 um2 of gate.

Eight units (columns 2 to 5 of the second and third rows) hold four rows of 16 fingers of
17 x 4 um in inversion (4,352 um2 a unit), the other sixteen two blocks of 8 fingers of
70 x 4 um in depletion (4,480 um2 a unit). Seven inversion units would give 754 pF at slow. The
4 um length keeps the inversion channel's RC (Rsq C' L^2/12) at 2.3 ns at ss, 0.45 V (200
kohm/sq), against 2.5 ns for the earlier NMOS. The depletion blocks draw their charge through
the n-well from a tap on each side of each 35 um block; the well's sheet resistance is not in
the kit's models (about 0.8 ns at an assumed 2 kohm/sq). Each unit's n-well stays within its 74
um, so wells on VOUT and on VSS are 2 um apart.

Capacitance of one candidate in fF/um2 of gate and leakage at fast (ff, 85 C, 0.60 V) in pA/um2,
from `signoff sim benches/blocks.toml cout --corner typical,slow,fast` and `signoff sim
benches/crossings.toml cout --corner fast_cold_high` (ff, 1.32 V, 0 C) on 6b8338d. Each
candidate is one unit's worth (`benches/blk_cout.sp`), with the PCell's junction areas; plv is
sg13_lv_pmos in inversion, pdep sg13_lv_pmos in depletion, phv sg13_hv_pmos in depletion, nhv
sg13_hv_nmos in inversion, nlv the earlier NMOS; sizes are finger width x length in um.

| candidate | slow 0.30 | slow 0.45 | slow 0.60 | typ 0.30 | typ 0.45 | typ 0.60 | fast 0.30 | fast 0.45 | fast 0.60 | ff 0 C 0.30 | ff 0 C 0.45 | ff 0 C 0.60 | leakage at fast |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nlv 70 x 16 | 9.60 | 10.89 | 11.46 | 10.24 | 11.31 | 11.85 | 10.83 | 11.69 | 12.19 | 10.84 | 11.88 | 12.40 | 63.63 |
| plv 10 x 4 | 2.51 | 8.49 | 11.00 | 4.38 | 10.06 | 11.52 | 8.18 | 11.04 | 11.91 | 6.15 | 11.09 | 12.14 | 19.24 |
| plv 17 x 4 (chosen) | 2.51 | 8.45 | 11.00 | 4.32 | 10.04 | 11.52 | 8.14 | 11.03 | 11.91 | 6.07 | 11.08 | 12.15 | 19.29 |
| plv 22 x 4 | 2.46 | 8.10 | 10.94 | 3.96 | 9.86 | 11.48 | 7.82 | 10.95 | 11.89 | 5.56 | 10.96 | 12.12 | 19.12 |
| plv 22 x 8 | 2.41 | 8.29 | 10.96 | 4.12 | 9.95 | 11.48 | 7.99 | 10.98 | 11.89 | 5.84 | 11.01 | 12.12 | 18.59 |
| plv 67 x 4 | 2.88 | 3.12 | 8.72 | 2.96 | 5.10 | 10.29 | 3.75 | 8.67 | 11.24 | 3.00 | 7.14 | 11.35 | 15.39 |
| pdep 70 x 4 (chosen) | 3.73 | 4.19 | 4.94 | 3.82 | 4.32 | 5.15 | 4.01 | 4.61 | 5.64 | 3.78 | 4.25 | 5.02 | 0.67 |
| pdep 70 x 16 | 3.29 | 3.72 | 4.43 | 3.37 | 3.84 | 4.63 | 3.55 | 4.11 | 5.10 | 3.33 | 3.77 | 4.50 | 0.17 |
| phv 70 x 4 | 2.03 | 2.19 | 2.40 | 2.07 | 2.24 | 2.46 | 2.13 | 2.31 | 2.56 | 2.07 | 2.23 | 2.46 | < 0.01 |
| nhv 70 x 16 | 1.19 | 1.17 | 2.30 | 1.21 | 1.44 | 3.09 | 1.38 | 2.63 | 3.64 | 1.21 | 1.60 | 3.46 | < 0.01 |
| sg13_hv_svaricap 9.74 x 0.8, 2 x 10 gates | 4.33 | 4.47 | 4.56 | 4.45 | 4.59 | 4.70 | 4.53 | 4.69 | 4.81 | 4.65 | 4.79 | 4.90 | 0.03 |

The design's totals follow from the same runs (MIM part with the corner's cap_bcs or cap_wcs,
512 inversion fingers and 256 depletion fingers), in pF, with the earlier NMOS design beside:

| VOUT | slow | typical | fast | ff, 0 C | earlier: slow | typical | fast | ff, 0 C |
|---|---|---|---|---|---|---|---|---|
| 0.30 V | 532 | 622 | 788 | 700 | 694 | 748 | 799 | 800 |
| 0.45 V | 772 | 856 | 931 | 908 | 763 | 805 | 846 | 856 |
| 0.60 V | 914 | 968 | 1036 | 1000 | 794 | 834 | 872 | 884 |

The MOS part leaks 0.72 uA at ff, 85 C, 0.60 V (0.17 uA at typical), against 3.42 uA before. At
0.30 V the PMOS in inversion is weak, so the third range sees 532 pF at slow against 694 pF and
788 pF at fast against 799 pF.

`signoff run signoff/ds_power_stage.toml --only drc,lvs` on 6b8338d: DRC clean, LVS matched.
Magic extracts 891 devices, 768 of them COUT fingers (512 of 17 x 4 um, 256 of 70 x 4 um),
against 139 and 48 before, and a converter run on that netlist takes about four times as long
(the stage's pump run at slow: 7 min 45 s of CPU against 1 min 55 s). So the stage is simulated
from its own extracted netlist (signoff's `extracted` key in every configuration that loads it):
`make layout` runs `signoff extract layout/extract.toml` for Magic's netlist and
`tools/merge_fingers.py` writes each group of devices of one model, W, L, ng, other parameters
and the same four nets as one device with m = N and the group's mean as, ad, ps and pd, weighted
by m. The kit's PSP junctions are linear in those four, so N devices of the mean carry the same
charge and current as the fingers (a two-finger deck of unequal diffusion against its merged
device: the same capacitances and currents to seven digits, `tests/test_merge_fingers.py`).
Nothing else is merged: 826 devices become 38, COUT's two groups among them (m = 512 and 256)
and the switches' fingers. One difference stays: the kit's subcircuit puts default diffusion on
a finger that Magic gives as = 0, so the unmerged netlist counts more junction on such groups
than the drawing has; the merged one carries Magic's areas as drawn. With the merged netlist
`signoff run signoff/ds_power_stage.toml` passes whole (DRC, LVS, the extraction's capacitance
and the three rows: pump current 77.87 uA at slow, the same as the unmerged netlist's).

The ripple on this COUT (`signoff sim` of reg on the extracted stage with merged fingers, in
the branch that adopted it, 5d61c83 to 6841f81; RTL controller but at the crossing). "Before"
is the NMOS COUT: the clean-clone CI run of d34d0b1 at 40 uA, the design of c28e8b7 at 38.5 uA,
`make corners-third` and that CI run in the third range, `make crossings` on 6ede81a:

| run | 0.45 V range | 0.60 V range | 0.30 V range |
|---|---|---|---|
| 40 uA, typical | 21.96 mV | 17.23 mV | |
| 40 uA, slow | 19.34 mV | 16.30 mV | |
| 40 uA, fast | 31.66 mV (34.81 before) | 22.03 mV | |
| 38.5 uA, fast (the model's worst load) | 29.87 mV (34.71 before) | 18.81 mV (25.69 before) | |
| 20 uA, typical / slow / fast | | | 24.55 / 22.03 / 24.31 mV (18.67 / 14.52 / 22.50 before) |
| 20 uA, fast_cold_high crossing (ff, 1.32 V, 0 C; gate-level controller) | 30.36 mV (39.72 before) | 21.26 mV (30.74 before) | |

The 0.45 V and 0.60 V ranges gain from the larger capacitance at fast; the third range loses
ripple margin at 0.30 V, where the PMOS in inversion gives less, and keeps 15 mV of its 40 mV.

The layout (`layout/ds_power_stage.py`, 480 x 414.5 um) puts the switch row on the south edge
with the gate pins in the order G1 G3 G3B G5 G5B G7 G9 G8 G6 G4B G4 G2 (G9T further east, at
S9's bootstrap), so the drawn drivers abut it. CF1 and CF2 are identical 1 x 4 arrays mirrored about the cell's axis with equal
wiring to their switches. Every switch NMOS has a p+ ring on VSS and every switch PMOS a well tap on VIN.
The north edge holds only COUT, which keeps switching plates away from the comparator and
divider. Straps are sized for the peak pin currents of `benches/pump.sp` at fast (4.2 mA)
against the kit's current density; each strap's width and current are written in the script.

### S9's bootstrap (gain 1/3)

At gain 1/3 phi1 puts CF1, CF2 and COUT in series across VIN (S1, S9, S4N) and phi2 puts them
in parallel (S5N, S6, S7, S8). S9's nodes then sit at 0.6-1.02 V, where its NMOS half with the
gate at VIN has about VOUT of drive. S9B, a 4 um NMOS beside S9, takes its gate from a
bootstrap referred to T2, its lower node: CB (12 x 12 um MIM, 0.22 pF) charges to VIN through
MP1 and MN1 in phi2; when G9T rises, MN5 pulls X down, MP2 joins CB's top plate to GB and MN4
(gated by GB) puts CB's bottom plate on T2. GB reaches T2 + 0.81 VIN at the end of phi1 on the
extracted stage (the rest of CB's charge goes into GB's load, about 50 um of Metal3 and the
gates on it), so S9B's VGS stays under VIN and its VGD too, since B1 >= T2. GB rises above VIN
(1.86 V at fast), so its pull-down is cascoded (MN2, gate on VIN) and the three PMOS on CT sit
in an n-well on CT. The group is drawn east of the switch row; GB runs on Metal3 under the row's
gate pins to S9B. `benches/boot.sp` drives the stage's gates in the gain 1/3 pattern itself:
the rows `s9_stress` (at most 1.35 V, every corner) and `pump_current_third` (at least 25 uA
at slow, VOUT at 0.275 V) of `signoff/ds_power_stage.toml` read it, and the layout fault
`boot_on_b1` draws MN4's source on B1, the slip of design review D1, which LVS catches. The
bench also prints `boot_vmax`, the largest voltage across any terminal pair of the bootstrap's
devices: 1.39 V at fast, for 55 ps at G9T's first rise (design review T1, open).

## ds_drivers

Every gate line is a NAND2 decode (tied on where nothing decodes) and one or two inverters, so
the paths of a phase see equal delay. The final stages are sized for about 0.5 ns edges at ss
into their switch's gate. The late phase-2 gates start from PHI2 through an edge-selective
delay (a starving NMOS with its gate at VIN into a 3 fF MOS capacitor), so G7 and G8 rise
first while the turn-off of S5, S6 and S9 is hardly delayed. The layout
(`layout/ds_drivers.py`) is one NMOS row and one PMOS row with the nets on
Metal3 tracks at twice the minimum pitch. The delay node is joined locally between the rows,
since its wiring would otherwise outweigh its capacitor. The row `ground_lead` holds the lead
at 0.25 ns or more: G7 and G8 must be fully on before the first late switch conducts.

RANGE1 and RANGE0 are decoded once, statically, into R23 (gain 2/3) and N13 (low at gain
1/3); 00 and 11 are gain 1/2. At gain 1/3 the phase-1 lines of S2 and S3 come from their own
NAND2 with N13 (K1T), S4N's and S1's stay on K1, and G9T is a NAND2 of PHI1 and R13 with a
minimum inverter; the phase-2 lines of S6 and S7 follow N23, so they serve gains 1/2 and 1/3.
The decode adds 26 devices to the drawn cell (53.5 x 13.6 um, 92 devices).

## ds_nonoverlap

Two cross-coupled NOR2s, each followed by a four-stage tap whose rising edge is slowed by a
starving NMOS (0.15 x 6 um, gate at VIN) into a 0.7 x 0.5 um MOS capacitor. Turn-off follows
GCLK at once and only turn-on waits. GCLK low forces the PHI1 NOR's output low, so the parked
state (PHI2 high) is the only stable one. The first taps (5 um, 0.5 um capacitor) left 0.91 ns
between the phases at the drawn switch gates at ff, 0 C, 1.32 V, a crossing outside the
sign-off corners; the row `nonoverlap` now holds 1-5 ns at 0 C and 85 C at every corner.

## ds_comparator

A PMOS-input StrongARM latch with a current-limited tail, so the 24u/0.67u pair runs in
moderate inversion and amplifies the input before the NMOS latch fires, and an SR latch that
holds BELOW for the cycle. A small decision detector turns OP and ON into full-swing signals XP
and XN: its two nodes are precharged to VIN in reset and each is pulled down by an NMOS whose
gate is one output and whose source is the other, so it conducts only once the latch has split
the outputs by a threshold. The outputs' common rise at the start of the decision cannot fire
it, and its own mismatch takes no part in the decision. XP and XN gate the two crossed PMOS
stacks that feed the tail, so the feed stops at every corner with TAIL near 0.8 V, and they
drive two NOR2 gates of minimum devices that form the SR latch. Before the detector the stacks
were gated by OP and ON themselves and stopped only once the winner passed VIN - |Vtp|, which
at fast (ff, 1.32 V, 85 C) came late: 0.375 pJ a decision there, of which the SR latch's NOR
gates, their inputs resting at VIN - 0.3 V, took 47 fC.

| figure (`blk_comp_delay`, `fbstep`, `signoff sim` on fdccf67) | typical | slow | fast |
|---|---|---|---|
| energy a decision, 1 mV overdrive, deciding and reset halves | 0.101 pJ | 0.076 pJ | 0.137 pJ |
| the same, before the detector (5b1cb2e) | 0.148 pJ | 0.083 pJ | 0.375 pJ |
| 1 mV decided in | 6.51 ns | 9.31 ns | 5.38 ns |
| kick at FB, peak to peak, 0.45 / 0.60 V taps | 3.07 / 3.37 mV | 3.97 / 3.98 mV | 3.04 / 3.58 mV |
| the same, before the detector | 4.34 / 4.90 mV | 3.34 / 3.60 mV | 10.71 / 13.12 mV |

The tail is 0.8u/1.7u: 1.6 um cost 1% more energy at typical and 1.8 um took 9.6 ns at slow.
The NMOS latch is 2u/0.5u, 0.7 ns faster and 8% cheaper at typical than 2u/1u, for an offset
sigma of 2.36 against 1.73 mV at VOUT (fast, 0.60 V). Its offset at VOUT, mean +/- 3 sigma of
40 samples, is -3.24 to +3.47 mV (0.45 V) and -4.54 to +5.04 mV (0.60 V) at slow and -5.49 to
+5.04 and -7.02 to +7.12 mV at fast (`signoff sim benches/corners.toml comp` on the cell of
fdccf67); at FB at slow it is -2.29 to +2.55 mV against the locked +/-10 mV. Held in reset
(CMPCLK high) it draws a few nA and keeps BELOW. The VREF input reaches its gate through 20
units of the divider's rhigh, 5.07 pF and a copy of the divider's mux gate, so the pair's kick
leaves the same mean on both gates. The offset bench (`benches/comp.sp`) takes the offset as
the mean over a clock period of the two gates' difference at the decision; its ramp runs from
+32 to -128 mV at FB, fine (0.5 mV a cycle) only within +/-8 mV, so a tap fault still flips it.
The energy at typical stays 0.7% over the 0.10 pJ aimed at (`signoff/pending`).

## ds_divider

85 equal rhigh units of 1 x 19.2 um (28.5 kohm at typical) with a dummy at each end, taps at
58/85 (0.45 V range) and 43/85 (0.60 V range). The taps put the trip 10.3 mV and 7.0 mV below
the setpoints, half a typical charge packet, so the mean output is centred over loads and
corners. A cap_cmim across each segment in inverse proportion to its resistance, corrected for
the capacitance at the taps (bottom plates, mux, FB's load and the units' own substrate
capacitance, trimmed on `fbstep`), makes FB follow VOUT at once and holds the comparator's
kick. The
unit is four times the area of the first cut's 0.5 x 8.7 um, which halves the ratio's sigma:
rows `divider_ratio_045` and `divider_ratio_060` hold mean +/- 3 sigma of the ratio error at
VOUT within 0.6% of the setpoint.

At gain 1/3 (RANGE1 RANGE0 = 10) FB is VOUT itself through a third gate of the mux, of the
same size as the tap gates, so the comparator's kick meets the same gate in every range and
the replica on the comparator's INP still matches. The decode is eight static sg13g2 cells
(inverters, NAND2s and an AND2).

## ds_ctrl

The controller samples every cycle. It holds a two-flop reset synchroniser, the grant
(below AND run through the kit's clock gate sg13g2_lgcp_1, whose latch is open while CLK is
low), PGOOD and a buffer that drives the comparator's clock CMPCLK from CLK. The synchroniser's
clock is CLK OR run, so it stops once the controller runs. PGOOD is `started` (set at the first
rising edge after reset that sees `above`) AND NOT the fourth stage of a ripple counter of GCLK
pulses, which is held clear while BELOW is low: it falls at the eighth `below` decision in a row
and rises at the next `above`, about 5 ns after that decision. `started` is clocked by CLK OR
itself, so once set it is clocked no more. Only the clock gate and the buffer switch in every
cycle; the counter's first stage is clocked by the grant. `make ctrl` maps `rtl/ds_ctrl.sv`
onto sg13g2_stdcell with Yosys (294 transistors) and builds the same RTL with Verilator for the
co-simulated benches.

Sampling every cycle is a choice of energy. A skipped decision saves the comparator's charge,
but the cells that count the skips are clocked in the cycles they skip. The controller of
5b1cb2e skipped three cycles in four after eight `above` decisions in a row: it drew 1.65 uW
idle and 2.38 uW while it sampled every cycle at typical (482 transistors), and at 20 uA it
hardly skipped. A rule that skipped 0-3 cycles after each pump (22a12e3, 572 transistors) cut
the decisions at 20 uA from 10 to 7 a microsecond but spent 1.56 pJ a pump in its counter
(`docs/failures.md`). This controller draws 0.78 uW idle at typical and 1.28 uW at fast, and
0.28 pJ (typical) and 0.38 pJ (fast) a pump above that (`model/decks/ctrl.sp`, figures
`pidle_uw` and `ppump_uw`, a pump every nine cycles). About 0.5 uW of the idle figure at
typical is the comparator's clock: 35 fF of wire and clock gates driven at 10 MHz.
`docs/rules.md` sets the three rules side by side.

One pump per crossing follows from the sampling. VOUT is at most one cycle's droop below the
trip when a pump is granted (5 mV at 40 uA), and the next decision sees the pump's phase-1
half-step, at least 7 mV at slow, so no second pump follows unless the load takes more than
one packet every two cycles, which only the slow corner near 40 uA does. `reg` prints
`double_pumps`, the pumps granted in the cycle right after a pump, and `make load-sweep` runs
1-40 uA at slow and fast in both ranges (`docs/load_sweep.md`).

`tests/ctrl/` holds the self-checking bench (`ctrl_tb.sv` around the reference model
`ctrl_model.sv`: reset with `below` decided every cycle, release and the synchroniser's two
edges, the first `above`, runs of PG_RUN - 1 and PG_RUN `below`, an `above` inside a run, a
long run of `below`, resets in a low phase, a high phase, a grant pulse and a count; one
evaluation and exactly half a period high and low on CMPCLK in every cycle; then 6000 random
cycles from a fixed seed) and the Icarus reset test (`ctrl_reset_tb.sv`: every input unknown,
reset with the clock running, outputs counted unknown on the RTL and on the Yosys gate netlist
with the kit's cell models).
`flow/ctrl/` takes the RTL through the kit's stock OpenROAD flow (94 x 94 um die, CORNERS =
slow fast, 5% derate, 10 MHz) and reads the slacks with OpenSTA, one corner loaded at a time.
Its synthesis step runs under a 300 s time-out and is rerun once after one, since Yosys and
its ABC child once deadlocked. With no latch left outside the clock gate the setup slack is that
of the flops and the gate's enable: 9.62 ns at slow and 9.85 ns at fast, hold 0.31 and 0.10 ns
(`signoff sim` of ctrl_flow on 8c8f08a). The ripple counter's later
stages are clocked by the stage before, which the timer does not follow; each needs only its
own clock-to-output within a cycle.
Its violation count adds the router's DRC report, the antenna violations after routing and
the kit's KLayout DRC deck run on the final GDS without the chip-level density and coverage
rules, which apply to a finished chip after fill (15 items in the first run, all of those
rules).

## Third range: overhead at 10 uA

At gain 1/3 the stage's open-circuit output is VIN/3, 0.40 V at typical, so 0.30 V at 10 uA
needs at least 4.0 uW at the input for its 3.0 uW: charge sharing at this ratio costs a quarter
of what the stage draws. The row `third_efficiency` asks for 45% at 10 uA. The reg bench with
the gate-level controller reads 36.66% at typical, 8.24 uW over the bench's 10 us (`signoff sim
benches/third.toml reg --corner typical --at vset=0.3 --at iload=1e-5 -j 1` on 6ca56bf, about
1,130 s of CPU for that run).

`make third-split` runs the same bench with a meter on every block's supply (the bench `split`
of `benches/third.toml`: `model/third_split.py` on `model/decks/third_split.sp`). A 0 V source
sits in the VIN pin of every block but the stage, in each of the 13 gate lines and in the
divider's VOUT pin, each on an energy meter; the stage's VIN current is the input less the
others. Inside the extracted stage and drivers the channel currents of the devices are summed.
S1's charge a from VIN would give 3a at VOUT at gain 1/3, and the switches deliver Q_out, so
VIN Q_out / 3 is the input that the delivered charge needs. It is shared among the load, the
divider's string and COUT's leakage by their charges; the load's share less the output power
is the loss of charge sharing. The rest, VIN (3a - Q_out) / 3, is split among the plates'
parasitic capacitance, the bootstrap's charge from T2 and the switches' leakage by each
plate's charge balance in the two phases (the weights are in the module's docstring). The
drivers' shoot-through is, net by net, the lesser of the pull-up's and the pull-down's current.
The meters leave the run as it was (36.662% against 36.663%).

| part (`signoff sim benches/third.toml split --corner typical --at vset=0.3 --at iload=1e-5` on f3c7007) | uW | share |
|---|---|---|
| output power to the load | 3.015 | 36.7% |
| charge sharing at gain 1/3 (intrinsic) | 0.973 | 11.8% |
| controller | 1.156 | 14.1% |
| comparator, 10 decisions a us | 0.960 | 11.7% |
| S9's bootstrap, CB's recharge through MP1 and its inverter | 0.463 | 5.6% |
| S9's bootstrap, charge taken from T2 | 0.109 | 1.3% |
| S9's bootstrap, the G9T line | 0.058 | 0.7% |
| switch gate charge, the other 12 gate lines (G7 and G8 0.235) | 0.525 | 6.4% |
| non-overlap generator | 0.358 | 4.3% |
| bottom-plate parasitics (B1, B2) | 0.266 | 3.2% |
| top-plate parasitics (T1, T2) | 0.211 | 2.6% |
| drivers' own nodes and range decode | 0.091 | 1.1% |
| drivers' shoot-through | 0.006 | 0.1% |
| divider's string at VOUT (2.4 Mohm) | 0.050 | 0.6% |
| divider's tap decode at VIN | 0.001 | 0.0% |
| COUT's gate leakage | 0.004 | 0.0% |
| switches' leakage and overlap, S2's charge | -0.034 | -0.4% |
| left unsplit | 0.012 | 0.2% |
| input over the window (12 pumps in 7.5 us) | 8.223 | 100% |

What is left unsplit is the stage's VIN current that no channel carries (0.022 uW), the flying
capacitors' drift over the window and the VOUT charge that no consumer takes. The static gate
lines (G2, G3, G9 and the three PMOS halves) still draw 0.09 uW, because the plates' swing
couples into them and their drivers restore them. The reference source gives 0.02 nW, which is
not in the input.

To meet 45% the input must fall to 6.70 uW, that is 1.52 uW of the 4.24 uW that is neither
output nor charge sharing. The controller is the largest part. It is clocked every cycle: 0.78
uW idle at typical, about 0.5 uW of which drives CMPCLK (35 fF with the comparator's tail
gate), and 0.28 pJ a pump (`model/decks/ctrl.sp`). With the comparator, about 1.7 uW of the
input is paid by the cycle rather than by the pump. At gain 1/3 a pump raises VOUT by about
7.8 mV (6.32 pC into 805 pF), against a cycle's droop of 1.2 mV at 10 uA and 2.5 mV at 20 uA,
so the comparator can decide every second cycle in this range and still see one pump per
crossing. That would halve the
comparator (0.48 uW) and CMPCLK (0.25 uW), less a toggle flop clocked every cycle, estimated
at 0.1-0.15 uW: about 0.6 uW, or 39.5% (an estimate, not run). The lever needs RANGE1 at
ds_ctrl, the controller's RTL and ds_top, so it is not made.

S9's bootstrap is the largest part inside the stage, and about half of it is a crowbar at the
end of phase 1. In the split's run MP1 draws 202 fC a pump in the 4 ns around G9T's fall,
where CB's share needs about 50 fC (0.22 pF at 0.19 VIN); MN3 takes 190 fC off GB, whose own
charge is about 88 fC (52 fF at 1.7 V); and MN4 passes 46 fC from T2 while MN1 grounds CBN.
When G9T falls, X stays low, because only MP3 (0.3/0.5 um, gate on GB) pulls it up, and only
once GB has fallen. MP2 then still joins CT to GB while MN2 and MN3 pull GB down and MP1, whose
gate is GB, turns on, so VIN feeds VSS through MP1, MP2, MN2 and MN3 for about 2 ns, and GB holds
MN4 on after MN1 has grounded CBN. The cell needs X pulled up to CT as soon as G9T falls, by a
device that does not wait for GB, and MN3 and MN1 a gate delay later. A pull-up to VIN will not
do, since CT sits 0.5 V above VIN at that moment and MP2 would stay on. The crowbar is worth up to about
0.2 pJ a pump (MP1's excess of about 150 fC at VIN and MN4's 46 fC from T2), about 0.35 uW at
10 uA (from the charges above, no circuit tried). The bootstrap is in the drawn stage, so the
change is left for a layout revision.

## Model

`model/dsmodel.py` steps the converter cycle by cycle from block figures (its docstring gives
the equations). `model/bench.py` makes the block runs at the sign-off's corner and range, each
from the sign-off's header and netlist: the stage's packets from the parked state at VOUT held
10 mV either side of the setpoint (`model/decks/stage.sp`, drivers and non-overlap generator
included), the capacitance at VOUT, the divider's ratio with 40 mismatch samples, the
comparator's offset with 10 samples (`benches/comp.sp`), its energy and decision time
(`benches/blk_comp_delay.sp`), its noise (`model/decks/noise.sp`) and the controller's power
(`model/decks/ctrl.sp`: idle while skipping, sampling every cycle, and a pump's extra), and
what the bench's load draws (`model/decks/load.sp`: the sink's copy of its reference and the
inverter chain). The model carries the controller's sampling rule. The samples load the header's `_mismatch` sections with seeds from
1001, since a command bench's header holds the nominal ones; the bench stops when every sample
gives the same figure. The agreement run is `benches/reg.sp` at 20 uA for 6.3 us with the RTL
controller, with its mean taken over whole pump cycles from 0.4 us. `model/bench.py eff`
(`make model-eff`) puts the model's efficiency at 20 uA beside the reg bench's with the
gate-level controller. The model's efficiency read 3-5 points below the signed-off design's:
a meter on each block's supply (reg at typical, 0.45 V, 20 uA) matched the model's energies
within 1.3 uW, and most of the gap was the bench's sink, which drew 22.3 uA for 20 uA.
