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
flying capacitors, divider and comparator, within 174,800 um2 of MIM) over 48 sg13_lv_nmos
gate capacitors of 70 x 16 um (53,760 um2, gate on VOUT). At 0.45 V the two give 805 pF at
typical, 846 pF at fast (cap_wcs) and 763 pF at slow (cap_bcs). The MOS part leaks 3.4 uA at
ff, 85 C, 0.60 V, which the quiescent, 1 uA and efficiency rows carry.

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
