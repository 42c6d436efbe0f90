Design review
=============

Every finding of the reviews of the plan and of the first converter, with its failing case,
severity, fix (or the reason for none), the test or run that covers it, and its status.
"CI run" is ``signoff run`` on the configurations in ``signoff/`` as ``.ci/run`` makes it
(clean-clone run of commit 8c101f9, 2026-12-23, exit 0, figures of the drawn core); block benches are ``make blocks`` (``benches/blocks.toml``), run in the CI of commit 321e600 unless named.
Severity: high (a binding row or the IP's function fails), medium (a figure's margin or its
trust), low (cost, clarity).

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 22 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - O1
     - 1 to 40 uA step: the dip (8-15 mV) never crosses vset - 25 mV, so a "last crossing"
       recovery measure fails and voids the step run
     - high
     - recovery = last time outside vset +/- 25 mV within 3 us after the step, 0 if never
     - ``tools/dsmeas.py`` ``step_metrics``; tests ``test_dip_that_recovers``,
       ``test_dip_that_never_leaves_the_band``, ``test_leaves_on_the_top_edge``,
       ``test_missing_file_fails``; bench ``step`` (CI run)
     - closed
   * - O2
     - fast, 0.45 V, 1 uA: one pump interval outlasts the 10 us window; with the trip at
       vset the mean sits +18 to +21 mV high
     - high
     - taps put the trip 10.3 mV (0.45 V) and 7.0 mV (0.60 V) below the setpoint
     - ``reg`` at 1 uA, every corner, both ranges (CI run, row ``mean_output``)
     - closed: worst mean error 10.1 mV (slow, 40 uA, 0.45 V); 1 uA at fast within 4.4 mV
   * - O3
     - FB lagging VOUT (25-60 ns) makes the sample see part of the charge step, and a second
       pump follows: ripple 35-53 mV
     - high
     - compensated divider, corrected for the capacitance at the taps
     - ``fbstep`` block bench at both taps (FB follows 99.9% and 99.0% of a step at once at typical, 95.5% or more at every crossing); row ``ripple`` (CI run)
     - closed
   * - O4
     - efficiency over a window that cuts pumps, or whose ends hold different energy on COUT,
       moves by +/-2.4 points
     - medium
     - efficiency between two phi1 rising edges at which VOUT is most nearly equal, from the
       benches' energy meters
     - tests ``test_efficiency_whole_cycles_and_window_shift``,
       ``test_efficiency_between_edges_at_equal_vout``
     - closed
   * - O5
     - the offset bench's plain Thevenin source differs from the loop's FB source by about
       1 mV of kickback residue
     - medium
     - ``comp`` drives the comparator through the real ``ds_divider`` and VREF through 10 kohm
     - ``comp`` at slow, 40 samples (CI run, row ``comparator_offset``)
     - closed
   * - L1
     - onset of phi2 pulls the bottom plates below ground (start-up, 0.60 V range: B2 about
       -0.68 V with equal switches)
     - high
     - S7, S8 28 um against S5N, S6 8 um; G7/G8 rise before G5, G6, G9, G5B; p+ rings to VSS
       round S3N, S4N, S7, S8, S9 in the drawn stage; every whole-converter bench prints
       ``vb_min_mv``
     - ``reg``, ``step``, ``startup`` (CI run: lowest bottom plate -122 mV (start-up), -60 mV in regulation, -65 mV pumping every cycle at fast); row ``ground_lead`` (drivers'
       configuration)
     - closed
   * - L2
     - the pre-step reference at 1 uA covers less than one pump interval
     - medium
     - reference is VOUT just before the step
     - as O1
     - closed
   * - L3
     - ``uic`` starts COUT's pieces at 0 on an extracted core; without it the parked B1/T2 node
       floats and latches settle metastable
     - high
     - no ``uic``; ``.ic`` on VOUT, T1, B1, T2, B2 and the latches (``benches/init.inc``);
       RST_N low for 3 cycles; ``vout_start_mv`` printed
     - test ``test_no_uic_in_benches``; ``reg`` (CI run)
     - closed
   * - L4
     - offset budget: sigma 3 mV plus 2 mV of kickback on FB alone is 11 mV against 10
     - high
     - sigma and systematic budgets; VREF's network copies FB's source impedance
     - ``comp`` at slow, 40 samples (CI run, row ``comparator_offset``: -2.79 to +2.16 mV)
     - closed
   * - B1
     - 4.3 fC of kick a decision on a 75 fF FB leaves -9 to -17 mV at the next sample
     - high
     - at least 4 pF at FB from the compensation
     - ``fbstep`` (14-22 mV peak to peak of common kick on FB a decision, 4-11 mV between the gates)
     - open (listed ``divider_kickback``): what is left at the decision is in the ``comp`` figure, and the offset rows are met
   * - B2
     - offset arithmetic with the kit's Pelgrom coefficients
     - medium
     - input pair and latch areas from A_VT 2.2 mV um (lv PMOS) and 3.9 mV um (lv NMOS)
     - row ``comparator_offset`` (CI run)
     - closed
   * - B3
     - the mean is held above the trip by half a packet at every load
     - medium
     - as O2
     - ``reg`` at 1, 20, 40 uA, every corner (CI run)
     - closed
   * - B4
     - overhead understated: flops clocked every cycle, comparator at 0.2 pJ
     - medium
     - only the grant path is clocked every cycle; comparator energy budget 0.15 pJ
     - rows ``quiescent``, ``efficiency``; the ``model`` bench prints the split at every corner
       and range (comparator, drivers a pump, divider, VOUT leakage), ``make model-eff`` the
       controller's idle power and energy a pump beside them
     - partly: comparator 0.355 pJ a decision (0.214-0.572 pJ over the corners) against
       0.15 pJ, listed ``comparator_energy``; quiescent 6.51 uW of 8; efficiency 41.2% at fast
   * - B5
     - no CI time budget: about 600 us of whole-converter transient and 86 comparator runs
     - medium
     - 1 ns step cap with energy meters (C5, C7), start-up run 14 us, faults on short rows,
       the sum of simulation core-seconds printed in CI's log
     - CI run: CPU seconds printed at the end of CI's log
     - open: 12,632 core-seconds in the CI run of 321e600, 26,407 in that of 8c101f9 after
       PGOOD's logic, 18,663 in that of 1729ca7, 18,207 in that of 205572e on a slower
       machine, 15,327 in that of dc47373, 14,495 in that of 7dc413a; see V2

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 22 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - Q1
     - the tap ratio multiplies the comparator's offset at VOUT by 1.47 (0.45 V) and 1.98
       (0.60 V); no locked row sees it
     - high
     - project row ``comp_offset_vout``: +/-8 mV at VOUT, 40 samples, both ranges, every
       corner; third comparator design (24u/0.67u input pair, larger latch devices; the bench takes the period mean of both gates at the decision, which a closed-loop bench reproduces within 0.12 mV, where the pin reading was biased by -2 mV by the reference network's unsettled kick)
     - ``comp`` (CI run): worst 6.70 mV at fast, 0.60 V (third attempt; the first two reached -13.4 mV)
     - closed

Review of the first converter and the plan for its second and third steps
-------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 22 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - C1
     - COUT as ten 216 um cap_cmim squares breaks MIM.g (5,625 um2 a device) and MIM.gR
       (174,800 um2 in all)
     - high
     - COUT as 24 cap_cmim units of 74 um (197 pF; the IP's MIM in all about 162,000 um2) over 48 sg13_lv_nmos gate capacitors of 70 x 16 um (53,760 um2, gate on VOUT): 805 pF at typical, 846 pF at fast, 763 pF at slow; leakage 3.4 uA at ff, 85 C, 0.60 V
     - drc of ``ds_power_stage`` (CI run); rows ``ripple``, ``mean_output`` at 1 uA and
       ``efficiency`` at fast on the extracted core
     - closed: DRC zero; ripple 29.2 mV at fast, efficiency 43.7% at fast, mean at 1 uA within 4.4 mV at fast
   * - C2
     - the model's and yield's command benches get nominal sections, so their sigmas are 0
     - high
     - the commands draw their own ``_mismatch`` samples and fail when every sample is equal
     - ``model/bench.py`` (10 comparator and 40 divider samples, seeds from 1001); test
       ``test_equal_samples_guard_fires``, ``test_mismatch_header_needs_statistical_sections``;
       CI run: every model run drew a spread (offset sigma 0.44-0.59 mV, ratio sigma 845-996 ppm over the six corners and ranges); yield 100% at slow, 0.45 V
     - closed
   * - C3
     - PGOOD never rises after a first ``above`` when its clock gate opens only on ``below``
       or a count
     - high
     - the gate also opens while PGOOD is low
     - ``ctrl_tb`` directed sequence "release, then a first above"; with the ``!pgood`` term
       removed the bench counted 6501 failures (mutation run outside CI); CI run: ``failures`` 0, ``unknown_outputs`` 0
     - closed
   * - C4
     - a fault planted in a drawn cell's schematic is seen only by LVS; ``agree_mv`` cannot
       move for a block fault
     - medium
     - circuit faults in blocks that stay schematic, aimed at a short row; layout faults in
       the layout script
     - faults ``divider_mux_gate`` (row ``divider_ratio_045``), ``divider_tap_unit`` (the
       0.60 V tap one unit high, row ``divider_ratio_060``), ``ctrl_pgood_count`` (PGOOD
       falls at the 31st ``below``, row ``ctrl_bench``) and ``g8_final_half_width`` (lvs of
       ``ds_drivers``); CI run: all four caught. Under ``divider_tap_unit`` the model's mean output at typical, 0.60 V, 20 uA moves from 597.9 to 585.0 mV (``model/bench.py table`` on the CI run's parameter table with the faulty divider's ratio 0.5177, outside CI); the model's own bench stops under that fault, since ``benches/comp.sp`` ramps VOUT about the designed tap and FB never crosses VREF
     - closed
   * - C5
     - the first converter's sign-off run takes 16,650 core-seconds
     - medium
     - 1 ns step cap, faults on short rows (each drawn layout is still checked twice, once in
       its own configuration and once in the other drawn block's), the comparator bench
       stops 60 ns after its flip (three samples gave the same offsets to 0.0001 mV), block
       benches out of ``make``, the model's converter run 3.3 us
     - CI run: 26,407 CPU seconds in all, 3506 s on 8 cores; whole-converter benches 20,544 core-seconds of it (reg 12,126, start-up 5,172, step 2,396, quiescent 850), the model's six runs about 1,400, the comparator's 280 runs 1,592 (from 2,412)
     - open: PGOOD's logic made every transistor-level converter run about 2.7 times as
       long (T1); listed ``ci_time``
   * - C6
     - ``blk_edges`` and ``blk_deadtime`` load copies of the switches at first-cut sizes
     - medium
     - both benches load ``ds_power_stage`` itself
     - ``deadtime``, ``edges`` block benches, three corners (ground lead 0.80/0.87 ns at typical on the drawn drivers, 0.55/0.54 ns on the schematic against 0.63/0.62 ns with the stale copies)
     - closed
   * - C7
     - efficiency moves with the simulation step (59.28% at 0.2 ns, 59.78% at 5 ns), against
       a 60% stretch bar
     - medium
     - energy meters in the benches (the simulator integrates the power with its own method)
       and whole cycles between edges at equal VOUT: typical, 0.60 V, 20 uA gives 60.302% at
       1 ns and 60.300% at 0.5 ns (trapezoid on the samples: 60.433% and 60.249%)
     - ``reg`` side by side at 1 ns and 0.5 ns, typical, 0.60 V, 20 uA, schematic stage
     - closed

Repairs from the review of the first converter
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 22 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - R1
     - stale switch copies in the driver benches
     - medium
     - as C6
     - as C6
     - closed
   * - R2
     - the same 25 lines of supply, reference, clock, reset, range, load and ``.ic`` in five
       benches
     - low
     - ``benches/converter.inc`` (sources, load, meters, transient) and ``benches/init.inc``
       (initialised state), with parameters for what differs
     - every whole-converter bench (CI run); test ``test_main_top_equals_ds_top_but_the_controller``
     - closed
   * - R3
     - three generated configurations for the block benches
     - low
     - one committed ``benches/blocks.toml``, one target ``make blocks``
     - ``make blocks`` in CI
     - closed
   * - R4
     - project files speak of issues, a lead, a brief, reviews and risks
     - low
     - each file gives the design's own reason; only this table names review cases
     - read of every committed file
     - closed
   * - R5
     - two review tables, with rows that disagree with the figures (B5 "handled", O3
       "77-86%")
     - medium
     - this table alone; ``docs/review.md`` removed; every row from the CI run named above
     - this table
     - closed
   * - R6
     - hand-over notes with stale sizes and a file that does not exist
     - low
     - ``docs/notes-*.md`` removed; what is true is in ``docs/failures.md`` and
       ``docs/design-notes.md``
     - read of both
     - closed
   * - R7
     - cells and benches open with long summaries and ruled lines
     - low
     - restyled: group labels and a short reason beside each device
     - read of ``cells/``, ``benches/``
     - closed
   * - R8
     - CI cost and the efficiency figure (C5, C7)
     - medium
     - as C5 and C7
     - as C5 and C7
     - as C5
   * - R9
     - ``make typical`` runs its five benches one after another
     - low
     - one ``signoff sim`` call with all five benches
     - ``make typical`` (8 min 57 s on 8 cores)
     - closed

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 22 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - X1
     - ff, 0 C, 1.32 V: 0.91 ns between the phases at the drawn switch gates, under 1 ns
     - medium
     - 6 um starving devices and 0.7 um tap capacitors in ds_nonoverlap
     - row ``nonoverlap`` (1-5 ns at 0 C and 85 C, every corner): 1.32-3.11 ns (CI run);
       ``docs/crossings.md``
     - closed
   * - X2
     - ss, 85 C, 1.08 V: the comparator decides 1 mV in 9.62 ns, within its 10 ns budget by
       0.38 ns
     - low
     - none: the loop has 50 ns from the sample to the charge step
     - ``compdelay`` at the crossings (``docs/crossings.md``)
     - accepted

Third step
----------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 22 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - T1
     - PGOOD's counter and flag raise ds_ctrl from about 100 to 438 transistors; reg at fast,
       0.45 V, 20 uA takes 562 s of CPU against 210 s for the same steps
     - medium
     - none in the design: the flag needs six state bits and the library has no cheaper
       flip-flop; the CPU is recovered where the benches allow (C5)
     - CI run: 26,407 CPU seconds (C5)
     - open (listed ``ci_time``)
   * - T2
     - the flag's cells leak at ff, 85 C: efficiency at fast, 20 uA falls from 43.7% to 41.2%
       (0.45 V) and 41.5% (0.60 V)
     - medium
     - none: 1.2 points of margin remain on the 40% row
     - row ``efficiency``, CI run: 41.16% (fast, 0.45 V) and 41.52% (fast, 0.60 V)
     - accepted
   * - T3
     - the comparator's ``.noise`` returns no data under KLU, and with CLK low its operating
       point is latched
     - medium
     - the noise deck takes the default solver, sets FB equal to VREF, starts at equal latch
       nodes and holds CLK at mid-rail; the figure is called an estimate wherever it appears
     - ``model/decks/noise.sp``: the bench fails when the latch nodes differ by more than
       1 mV or an rhigh unit's noise is not within 0.7-1.5 of 4kTR
     - closed; the estimate reads 0.9 mV at VOUT at typical, likely high (linearised gain of
       a latch at its balanced point)
   * - T4
     - the OpenROAD run's KLayout DRC finds 15 items, all chip-level density and coverage rules
     - low
     - those rules apply to a finished chip after fill; the controller sits inside ds_top, so
       the count runs the kit's deck without them
     - ``ctrl_flow`` (row ``ctrl_routed``)
     - accepted
   * - T5
     - the model's efficiency reads below the transistors' (typical, 0.45 V, 20 uA)
     - low
     - none yet: efficiency is not an agreement row; the datasheet labels the model's curve
     - ``make model-eff`` (``eff_diff_pts``; the ``model`` bench printed ``model_eff_pct``
       until CI's agreement left out the controller's power run): 46.6 against 50.9% at
       typical, 0.45 V and 36.0 against 41.2% at fast, 0.45 V when found
     - closed by V4


Third round: the signed-off design and the plan of the overhead cut
-------------------------------------------------------------------

Figures come from the clean-clone CI run of commit 7dc413a unless a row names another run (the
README now names a later one). Rows D1 and D5 belong to the third range, built since (gain 1/3 at 0.30 V); their
figures name their own runs.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 22 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - V1
     - the flow's Yosys and its ABC child deadlocked at 0% CPU in a clean-clone CI run;
       signoff's time-out voided ``ctrl_routed`` and the slack rows
     - high
     - ``flow/ctrl/run.sh`` runs synthesis as its own make step under a 300 s time-out, kills
       its process group after a time-out, says so in the flow's log and on stderr, and reruns
       it once from an empty tree; a second time-out fails the bench
     - ``ctrl_flow`` (CI run); the time-out path was run with a 2 s limit on a copy (two
       time-outs fail, one time-out then a clean rerun gives the same figures)
     - closed
   * - V2
     - CI needed 26,400-29,750 core-seconds, 220-250 minutes on 2 cores
     - medium
     - the RTL controller through d_cosim in every converter run whose figure does not depend
       on its supply current (``reg`` at 1 and 40 uA, ``step``, ``startup``, ``main``, the
       model's run); project rows at typical in CI, their corners as ``make corners``; a
       3.5 us controller power deck; the model's agreement without mismatch samples and its
       yield without the controller's power run; efficiency at 5 uA (unmet) out of CI; the
       agreement without the controller's power run too. Tried and not kept: reltol 1e-3 for
       the RTL runs (half their time, but one stopped, with the d_cosim delay at 1 ps and at
       10 ps), a 5 ns step cap (the gate-level runs stopped at a CLK edge), a charge
       tolerance of 1e-13 in the truncation-error estimate, alone and with a 2 ns cap (about
       half a run's time, but 5 of 33 and 10 of 44 converter runs stopped with "timestep too
       small", ``signoff sim`` of the converter benches at three corners, 08fede2 with the change)
     - CI run: CPU line at the end of its log; the README's table of each run's time
       (``tools/cpu_table.py``)
     - open (listed ``ci_time``): 14,495 core-seconds in the CI run of 7dc413a (15,327 in
       that of dc47373, same netlists); the eight gate-level converter runs take 8,227 s of
       wall time, the RTL ones 6,234 s
   * - V3
     - efficiency at fast, 20 uA had 1.2 points of margin
     - medium
     - comparator at 0.148 pJ (tail stop), sparse sampling; but the bench's sink was found to
       draw 11-25% more than its label (E1), and at the true 20 uA the margin is gone
     - rows ``efficiency``, ``efficiency_fast_target`` (CI run)
     - closed for the locked row: 40.30% at fast, 0.60 V, met by 0.30 points with 0.2 ns CLK
       edges (the controller before the saturating counter read 40.07% with 0.2 ns and
       39.10% with 1 ns, E4, W3); the 46% target stays open
   * - V4
     - the model's efficiency read 3-5 points below the extracted core
     - medium
     - a block run of each converter block's supply (reg at typical, 0.45 V, 20 uA, a meter on
       each block) matched the model's energies within 1.3 uW; most of the gap was the bench's
       sink drawing 22.3 uA for 20 uA (E1). The sink is now exact and the model takes its copy
       gain and the inverter chain from ``model/decks/load.sp``
     - ``make model-eff`` (model and transistors side by side at 20 uA, every corner and
       range); CI's model bench printed ``model_eff_pct`` beside reg's ``eff_pct`` (0.5-1.74
       points apart) until its agreement left out the controller's power run
     - closed: ``make model-eff`` on 726b902 gave model minus transistors of -1.74 (fast,
       0.45 V) to +1.01 points (slow, 0.60 V); on db082d7, with the saturating-counter
       controller, -1.74 (fast, 0.45 V) to +1.07 points (slow, 0.60 V), within 2 at every
       corner and range
   * - V5
     - crossings were made before PGOOD's logic and had no efficiency
     - medium
     - ``make crossings`` runs reg at 1, 20 and 40 uA (efficiency at 20 uA, gate-level
       controller) at every crossing
     - ``make crossings`` on 6ede81a (docs/crossings.md): every figure recorded, efficiency at
       20 uA at every crossing
     - open: efficiency 39.35% at fast_slow_passives, 0.60 V, 20 uA (listed ``crossings``)
   * - V6
     - B5 read "closed ... fits 120 minutes on 2 cores"; CI's CPU line left out a failing
       configuration
     - low
     - B5 follows the CI run; ``.ci/run`` adds a step's CPU whether it passes or fails
     - this table; ``.ci/run``
     - closed
   * - V7
     - under ``divider_tap_unit`` the comparator bench never flipped, so the model stopped
     - medium
     - the ramp goes on at 1, 4 and 8 mV a cycle to -128 mV at FB; a run with the trip near
       zero costs what it did (5.9-6.8 s against 6.2-6.6 s of CPU at typical, 0.45 V). The
       fault moves the trip by about -48 mV at FB (the faulty tap sits on a node without a tap
       capacitor, so the pair's kick lands there), far more than the 7 mV the plan assumed
     - ``comp`` at typical, 0.60 V on a copy with the fault: offset_mv -48.6
     - closed
   * - D1
     - a bootstrap of S9 referred to B1 overstresses its gate at gain 1/3
     - high
     - S9B, an NMOS beside S9, with its gate bootstrapped from T2, S9B's lower node: CB
       (0.22 pF) charges to VIN in phi2 and sits between T2 and the gate in phi1; the gate's
       pull-down is cascoded and the PMOS on CB's top plate have an n-well of their own
       (``cells/ds_power_stage.spice``, drawn in ``layout/ds_power_stage.py``); ds_drivers
       drives its G9T in phi1 at gain 1/3 only
     - rows ``s9_stress`` (benches/boot.sp, at most 1.35 V at every corner) and
       ``pump_current_third`` (at least 25 uA at slow) in ``signoff/ds_power_stage.toml``; the
       layout fault ``boot_on_b1`` (the bootstrap on B1, caught by LVS); ``reg`` and
       ``startup`` print ``s9_stress_v``, row ``third_s9_stress`` (start-up, typical in CI;
       slow and fast in ``make corners-third``). ``signoff run signoff/ds_power_stage.toml`` on
       27cbe88: 1.034 / 0.929 / 1.128 V at typical, slow and fast, 48.2 uA at slow;
       ``signoff sim`` of startup at typical, 0.30 V, 20 uA on 77efa8d: 0.932 V; the
       bootstrap's own devices: T1 below
     - closed
   * - D2
     - sparse sampling that starts within a 40 uA run hides a crossing for three cycles
     - high
     - skipping begins only after 8 ``above`` in a row; the longest run at 40 uA is 6 (reg,
       fast, 0.45 V, 10 us), so 40 uA is sampled every cycle; at most three cycles are
       skipped and a ``below`` returns to every cycle
     - ``ctrl_tb`` (the sampling rule against its reference model); rows ``ripple``,
       ``undershoot``, ``recovery`` (CI run); ``reg`` prints ``decisions_per_us``
     - closed
   * - D3
     - a lean controller of about 150 transistors is below the cells' floor
     - medium
     - about 280 asked; built: 376 (state code), 474 (ripple counters, kept for its lower
       power while sampling every cycle) and 482 (the above counter saturating, ``started``
       clocked once: 1.65 uW idle at typical against 2.01); eleven flip-flops of 32
       transistors each are 352 of them
     - ``make ctrl``; ``model/decks/ctrl.sp``; ``make ctrl-cells`` (power cell by cell)
     - open (listed ``ctrl_size``, ``ctrl_idle``)
   * - D4
     - CI over budget even with a free controller
     - medium
     - as V2
     - as V2
     - open (listed ``ci_time``)
   * - D5
     - gain 1/3 efficiency at 10 uA leaves no overhead margin
     - medium
     - not built: the partial S4-S6 drive. S4N, S5N and S6 hold 44 fF of gate (build/tables/
       cgate.txt, tt) of the about 165 fF that a gain 1/3 pump switches, so halving them saves
       about 0.03 pJ of the drivers' 0.50 pJ a pump (model block run, typical, 0.30 V), 0.05 uW
       at 10 uA, against 2.14 uW for the gate-level controller and 1.35 uW for the comparator,
       which decides 9.1 times a microsecond since a pump every 6.2 cycles never starts the
       skipping
     - row ``third_efficiency`` (every corner in ``make corners-third``, not in CI for CI's
       time):
       30.09% against 45% (``signoff sim`` of reg at typical, 0.30 V, 10 uA on 77efa8d; 38.27%
       with the RTL controller)
     - open (listed ``third_efficiency``, ``drivers_partial_s4_s6``)
   * - E1
     - the benches' sink (a diode-connected NMOS mirror) drew 7-35% more than its reference:
       22.3 uA for 20 uA at typical, 0.45 V, 25.0 uA at fast, 0.60 V; every signed-off
       whole-converter figure was taken at a heavier load than its label
     - high
     - the reference device's drain is held at VOUT by a bench servo with a 100 pF pole, so
       the copy is 0.992-0.998 of the reference at every corner and load
     - ``model/decks/load.sp`` (the model bench runs it at every corner and range)
     - closed; the efficiency rows lost the load they had borrowed (V3)
   * - E2
     - the first sampling controller drew 2.9 uW (typical) and 5.1 uW (fast) while sampling
       every cycle, against 0.97 uW idle for the signed-off one, so at 20 uA sampling cost
       more than it saved; part of it is the comparator's clock, which the CLK pin drove before
     - high
     - ripple counters: only the first stage is clocked every cycle; with the saturating
       above counter 2.38 uW sampling every cycle at typical, 3.61 uW at fast
       (``model/decks/ctrl.sp`` on 389b904)
     - ``model/decks/ctrl.sp``; row ``efficiency`` (CI run); ``efficiency_5ua`` at typical by
       ``make corners`` (moved out of CI for its time)
     - open (listed ``ctrl_idle``, ``efficiency_5ua``)
   * - E3
     - a COUT of low leakage (thin-oxide PMOS in inversion, 22 um fingers, with a thick-oxide
       PMOS in depletion: 0.82 uA at ff, 85 C, 0.60 V, ripple 33.4 mV at fast, 40 uA, 0.45 V)
       extracts to about 600 devices, and every converter run took about three times as long
     - medium
     - none yet: the NMOS COUT stays; CI time outweighs the leakage until a capacitor that
       extracts to few devices is found
     - trial runs of that COUT (``main`` at fast, 40 uA; its drawn stage DRC zero, LVS match)
     - open (listed ``cout_leakage``)
   * - E4
     - gate-level converter runs stopped with "timestep too small" 0.3-0.4 ns into a CLK rise
       (two of ten in the CI run of 6a053bd, at least one in that of 77eccc8), so their rows
       had no figure; the gate-level netlist had no wire loads, and the energy meters put
       entries of 1e12 in the matrix
     - high
     - CLK's edges 0.2 ns in the benches (a clock buffer's), so the kit's flops switch within
       the short steps after the edge's breakpoint; meters as power into 1 pF; wire estimates
       on every net of the gate-level controller (``rtl/yosys_spice.py``); a 10 aF shunt on
       every node
     - the three decks that had stopped (reg at typical, 5 uA, both ranges; quiescent at
       typical, 0.60 V) rerun with 0.2 ns edges; the ten gate-level runs of CI rerun with
       ``signoff sim``; CI run of da91f03 (all ten ran; the controller's power deck stopped at
       slow, now capped at 0.5 ns steps) and CI run
     - open: every run of the present decks goes through, but the cause is not found, and a
       changed netlist can stop anew
   * - E5
     - with sparse sampling the ripple at 20 uA exceeds the ripple at 40 uA: 40.14 mV at fast,
       0.45 V (``reg`` by ``signoff sim``, final benches), where three skipped cycles let VOUT
       droop a further 3 I T / COUT (7.5 mV) before a sample finds it low; the ripple row holds
       only at 40 uA (34.9 mV), where every cycle is sampled
     - medium
     - none yet: a skip rule that reads the load (fewer skips after shorter runs) would bound
       it; the datasheet gives the figure
     - ``reg`` at fast, 20 uA, 0.45 V (CI run: the efficiency row's run)
     - open

Fourth review: the overhead cut as it stands
--------------------------------------------

Findings measured on 6ea415c (clean-clone ``.ci/run``, environment of PATH alone). W3-W5
belong to the drawn core, which follows the overhead cut and the third range; their rows say
so until then.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 22 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - W1
     - under signoff the flow's synthesis hung in every attempt with TERM unset or dumb, so
       ``ctrl_routed`` and the slack rows had no value (SIGNOFF FAIL)
     - high
     - cause: with TERM unset or dumb, ABC's readline scrolls the echoed "source DIR/abc.script"
       line sideways once it is longer than 80 columns, and Yosys waits for that line; under
       signoff DIR lies deep in the run folder. ``flow/ctrl/run.sh`` runs the flow with
       TERM=dumb, COLUMNS=4096, no inputrc and ABC's files in a short folder under /tmp
     - ``signoff sim signoff/dasher_step.toml ctrl_flow`` with TERM unset: rows met (ctrl_routed
       0, slack as before); ``.ci/run`` unsets TERM, so the CI run's ``ctrl_flow`` runs that way
     - closed
   * - W2
     - one crossing (passives against transistors, 0.60 V, 20 uA) read 39.18% against the
       40% of the efficiency row
     - high
     - the overhead cut's fast target; the controller now idles at 2.67 uW at fast (3.14
       before) and efficiency at fast, 0.60 V, 20 uA reads 40.30% (``signoff sim`` on
       389b904), but COUT still leaks 3.4 uA there
     - ``make crossings`` on 6ede81a: 39.35% (0.60 V) and 41.26% (0.45 V) at
       fast_slow_passives, 20 uA
     - open: still under 40% at that crossing (listed ``crossings``)
   * - W3
     - efficiency at fast, 0.60 V, 20 uA depends on CLK's edge (40.07% with 0.2 ns, 39.10%
       with 1 ns): the CLK pin drives five cells' clock inputs
     - medium
     - drawn core: one input buffer on CLK in ds_ctrl, landing only with 1 point of margin at
       fast, 0.60 V (P1)
     - drawn core, not built yet
     - open
   * - W4
     - ripple at 20 uA above 40 mV at fast, 0.45 V (40.14 mV), from three skipped cycles'
       droop; the ripple row holds at 40 uA only
     - medium
     - drawn core: ripple within 40 mV at every load, a row on the efficiency runs at 20 uA
       and a recorded run at the worst load (P3)
     - ``reg`` at fast, 0.45 V, 20 uA (``signoff sim`` on 389b904: 40.139 mV); ``make
       crossings`` on 6ede81a: 39.72 mV at fast_cold_high, 0.45 V, 20 uA
     - open
   * - W5
     - the setup slack rows read exactly 0 (latch time borrowing)
     - low
     - drawn core: the flow also prints the flop endpoints' setup slack and the largest
       borrow, with a project row on the borrow (P5)
     - drawn core, not built yet
     - open
   * - W6
     - CI took 18,298 core-seconds, about 150 minutes on 2 cores (14,495 in the CI run of
       7dc413a, about 121 minutes)
     - medium
     - the overhead cut's section 3; see V2
     - as V2
     - open (listed ``ci_time``)
   * - W7
     - with PATH limited to the system folders the set-up's ``pip install`` stopped with
       "externally-managed-environment"
     - low
     - ``tools/setup.sh`` makes ``.venv/`` from Debian's python3 with pinned packages; every
       command runs ``.venv/bin/python``
     - ``.ci/run`` (set-up step); the drawn cells compared polygon by polygon against the
       image's interpreter: equal
     - closed



The third range as built
------------------------

Findings of the third range's own runs (T1-T2), measured on the extracted stage and core; each
row names its run.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 22 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - T1
     - the bootstrap's own devices see more than 1.35 V for tens of picoseconds: at fast
       (1.32 V), MN5's gate over CB's bottom plate reaches 1.39 V for 55 ps at G9T's first
       rise, with the bottom plate kicked to -0.10 V, and the bootstrap's inverter output
       overshoots VIN to 1.37 V (Miller charge from G9T's edge)
     - low
     - none yet: S9B itself stays within 1.13 V; edges of this kind reach every CMOS gate of
       the design that switches a load, and the limit for such a transient is not set in the
       project
     - ``boot`` prints ``boot_vmax``, the largest voltage across any terminal pair of the
       bootstrap's devices: 1.303 / 1.211 / 1.393 V at typical, slow and fast (``signoff run
       signoff/ds_power_stage.toml`` on af3d791); the 55 ps and -0.10 V from an
       analysis copy of its fast deck with measures added (not committed)
     - open
   * - T2
     - the third range's efficiency at 10 uA misses its 45% row: 30.09% at typical,
       23.49% at fast; the controller samples every cycle, since a pump every 6.2 cycles is
       under the eight ``above`` decisions that start the skipping
     - medium
     - none yet (see D5); listed with its split
     - row ``third_efficiency`` (``make corners-third``; the clean-clone CI of e1efb32 ran it
       at typical)
     - open (listed ``third_efficiency``)

Fifth review: the design as built, and the plan of step 7
---------------------------------------------------------

Findings measured on 5b1cb2e (clean-clone ``.ci/run``, exit 0, 15,307 core-seconds) and the
plan review of step 7 (R1-R5, by reading). X4, X5 and R3-R5 belong to COUT's leakage and CI's
budget, which follow this step; their rows say so until then.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 22 12

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - X1
     - fast, 0.45 V, 20-40 uA, where skipping had begun: a sample after three skipped cycles
       found VOUT far under the trip, the first pump's phase-1 half-step left FB below it,
       and the next cycle granted a second pump (about 60 mV of ripple)
     - high
     - the controller samples every cycle (no cycle is skipped), so VOUT is at most one
       cycle's droop below the trip when a pump is granted, less than the half-step the next
       decision sees; ``reg`` prints ``double_pumps``
     - ``make load-sweep`` (``docs/load_sweep.md``); ``make model-sweep`` (the model in
       0.5 uA steps, every corner); rows ``ripple_sweep_worst`` and
       ``single_pump_sweep_worst`` at fast, both ranges (clean-clone CI of 6ca56bf on a loaded
       machine, which failed by another run's time-out: 34.75 / 25.67 mV, no pump after a pump)
     - closed at fast: single pumps at every load, ripple at most 34.81 mV (0.45 V) and
       25.81 mV (0.60 V); at slow from 25 uA (0.60 V) and 30 uA (0.45 V) up to 28 pumps in a
       10 us window follow a pump, ripple at most 18.6 mV: open (listed
       ``single_pumps_slow``)
   * - X2
     - the loop decided 4.5-12.7 times a pump, 0.15-0.38 pJ a decision
     - medium
     - the decision made cheaper (the comparator's charge bounded at every corner); skipping
       measured side by side with sampling every cycle (``docs/rules.md``): at 20 uA no
       skipping rule paid for its counters, so every cycle is sampled
     - ``docs/rules.md`` (``signoff sim`` of ``curve`` on 3f41c39, the runs it names);
       ``blk_comp_delay`` at three corners (0.101 / 0.076 / 0.137 pJ on fdccf67, 0.148 /
       0.083 / 0.375 pJ before)
     - closed; the comparator's 0.101 pJ at typical stays 0.7% over its 0.10 pJ (listed
       ``comp_energy_typical``)
   * - X3
     - the overhead targets stayed missed after three attempts: efficiency at fast, 0.60 V,
       20 uA 40.16%, the controller 482 transistors and 1.65 uW idle
     - medium
     - the controller reduced to the grant path, PGOOD's count on the grant clock and the
       comparator clock's buffer (294 transistors, 0.78 uW idle at typical); the comparator's
       tail stopped by a full-swing detector
     - rows ``efficiency_fast_target``, ``efficiency_typical_target``, ``quiescent_target``
       (clean-clone CI of 6ca56bf, failed by another run's time-out); ``model/decks/ctrl.sp``
     - the efficiency targets met in that run (50.58 / 46.79% at fast, 59.04% at typical,
       0.45 V); quiescent at 0.60 V (3.98 uW against 3.5) and the controller's idle (0.78
       against 0.75 uW) and 20 uA power (1.09 against 0.6 uW at typical) open (listed)
   * - X4
     - rows of ``signoff/pending`` run to 2,000 characters of history; the README spends a
       page on CI's time
     - low
     - belongs to COUT's leakage and CI's budget (the next step)
     - none yet
     - open
   * - X5
     - ``make test`` in a fresh clone stops until ``bash tools/setup.sh`` has run
     - low
     - belongs to the next step
     - none yet
     - open
   * - R1
     - a skip counter clocked by CMPCLK or by the grant never ends the skip, since the skip
       stops both
     - high
     - no skip exists: every cycle is sampled. The post-pump rule that was built and measured
       (22a12e3) counted its skip on a clock gated from CLK that ran while the skip lasted
       and masked the grant in a skipped cycle; its bench covered every skip's end
     - ``ctrl_tb`` (one evaluation and no short pulse on CMPCLK in every cycle; the
       post-pump rule's bench at 30ac906: every skip ends after its k cycles, no grant in a
       skipped cycle); fault ``ctrl_grant_run``
     - closed
   * - R2
     - a tail fed from a capacitor recharged in reset cannot reach 0.15 pJ at fast while slow
       decides in 10 ns
     - medium
     - the tail is not fed from a capacitor: a capacitor-fed tail took 0.237-0.255 pJ at fast
       and 11-13.5 ns at slow (``docs/failures.md``). A differential decision detector turns
       OP and ON into full-swing signals that stop the tail at every corner and drive the SR
       latch, whose NOR inputs no longer rest at VIN - 0.3 V
     - ``blk_comp_delay`` at three corners on fdccf67: 0.137 pJ at fast within the 0.20 pJ
       budget, 1 mV in 9.31 ns at slow; ``docs/failures.md``
     - closed
   * - R3
     - extracted fingers are not one geometry, so a merge that refuses any difference merges
       nothing
     - medium
     - belongs to the next step (COUT)
     - none yet
     - open
   * - R4
     - a cheaper controller alone does not bring CI within 12,000 core-seconds
     - medium
     - belongs to the next step (CI's budget)
     - none yet
     - open
   * - R5
     - the third range's 45% at 10 uA is out of reach of step 7's budgets; 1.68 uW of its
       input is not split
     - medium
     - belongs to the next step
     - none yet
     - open
