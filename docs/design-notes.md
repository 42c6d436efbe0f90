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
with the gate pins in the order G1 G3 G3B G5 G5B G7 G9 G8 G6 G4B G4 G2, so the drawn drivers
abut it. CF1 and CF2 are identical 1 x 4 arrays mirrored about the cell's axis with equal
wiring to their switches. Every NMOS has a p+ ring on VSS and every PMOS a well tap on VIN.
The north edge holds only COUT, which keeps switching plates away from the comparator and
divider. Straps are sized for the peak pin currents of `benches/pump.sp` at fast (4.2 mA)
against the kit's current density; each strap's width and current are written in the script.

## ds_drivers

Every gate line is a NAND2 decode (tied on where nothing decodes) and one or two inverters, so
the paths of a phase see equal delay. The final stages are sized for about 0.5 ns edges at ss
into their switch's gate. The late phase-2 gates start from PHI2 through an edge-selective
delay (a starving NMOS with its gate at VIN into a 3 fF MOS capacitor), so G7 and G8 rise
first while the turn-off of S5, S6 and S9 is hardly delayed. The layout
(`layout/ds_drivers.py`, 39.6 x 12.0 um) is one NMOS row and one PMOS row with the nets on
Metal3 tracks at twice the minimum pitch. The delay node is joined locally between the rows,
since its wiring would otherwise outweigh its capacitor. The row `ground_lead` holds the lead
at 0.25 ns or more: G7 and G8 must be fully on before the first late switch conducts.

## ds_nonoverlap

Two cross-coupled NOR2s, each followed by a four-stage tap whose rising edge is slowed by a
starving NMOS (0.15 x 6 um, gate at VIN) into a 0.7 x 0.5 um MOS capacitor. Turn-off follows
GCLK at once and only turn-on waits. GCLK low forces the PHI1 NOR's output low, so the parked
state (PHI2 high) is the only stable one. The first taps (5 um, 0.5 um capacitor) left 0.91 ns
between the phases at the drawn switch gates at ff, 0 C, 1.32 V, a crossing outside the
sign-off corners; the row `nonoverlap` now holds 1-5 ns at 0 C and 85 C at every corner.

## ds_comparator

A PMOS-input StrongARM latch with a current-limited tail, so the 24u/0.67u pair runs in
moderate inversion and amplifies the input before the NMOS latch fires, and a NOR SR latch
that holds BELOW for the cycle. The VREF input reaches its gate through 20 units of the
divider's rhigh, 5.07 pF and a copy of the divider's mux gate, so the pair's kick leaves the
same mean on both gates. The offset bench (`benches/comp.sp`) takes the offset as the mean over
a clock period of the two gates' difference at the decision, the figure that a closed-loop
bench of the comparator and divider reproduces.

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

## ds_ctrl

The grant path: a two-flop reset synchroniser, grant = below AND run, and the kit's clock gate
sg13g2_lgcp_1, whose latch is open while CLK is low. `make ctrl` maps `rtl/ds_ctrl.sv` onto
sg13g2_stdcell with Yosys and builds the same RTL with Verilator for the `main` bench.

PGOOD rises at the first `above` decision after reset and falls at the 32nd `below` in a row.
Its five-bit run counter and the flag sit behind a second sg13g2_lgcp_1, enabled by `below`, a
non-zero count or PGOOD low, so with PGOOD high an idle cycle clocks only the grant gate. The
flag's flops reset on RST_N directly; their gate stays shut until `run` rises, so the release
never meets a clock edge. Nothing in the flag's logic reaches the grant. In the model's
controller run at typical the gate-level block takes 0.97 uW idle and 0.58 pJ for a pump (the
grant, the count and the clearing cycle after it).

`tests/ctrl/` holds the self-checking bench (`ctrl_tb.sv` around the reference model
`ctrl_model.sv`: reset, a first `above`, a first `below`, 31 and 32 `below` in a row, reset in
the middle of a count and of a grant, then 4000 random cycles from seed 20251) and the Icarus
reset test (`ctrl_reset_tb.sv`: every input unknown, reset with the clock running, outputs
counted unknown on the RTL and on the Yosys gate netlist with the kit's cell models).
`flow/ctrl/` takes the RTL through the kit's stock OpenROAD flow (94 x 94 um die, CORNERS =
slow fast, 5% derate, 10 MHz) and reads the slacks with OpenSTA, one corner loaded at a time.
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
(`model/decks/ctrl.sp`). The samples load the header's `_mismatch` sections with seeds from
1001, since a command bench's header holds the nominal ones; the bench stops when every sample
gives the same figure. The agreement run is `benches/reg.sp` at 20 uA for 3.3 us, with its mean
taken over whole pump cycles from 0.4 us.
