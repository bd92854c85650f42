=====================================
eucwin design review
=====================================

1. Scope
========

The plan of eucwin was reviewed before design work by reviewers who had no part
in it and saw only the specification and the plan. Each finding below is a
failing case that was worked through the plan by reading. The plan was revised
for each, and the table names the bench or run of this project that covers it.
A status of *open* means that the covering run has not shown the fix to hold
yet, with the reason given.

2. Findings on the first plan
=============================

The first review gave DR1 to DR10, and a reading of the revised plan gave
DR11 to DR14.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 20 10

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - DR1
     - high
     - A PMOS varactor is off at ss_cold after the reference step, and an NMOS
       varactor alone then lifts G past VDD + 0.4 V at ff_hot.
     - NMOS varactor only, G reset to a replica-biased V_B so the boost starts
       with 0.2 to 0.35 V of overdrive.
     - mpa_gain at tt, ss_cold and ff_hot (G before and after the boost, gain);
       parametric_gain row.
     - fixed at tt and ff_hot; open at ss_cold
   * - DR2
     - high
     - Latch inputs below their threshold at ss_cold, so the latch takes longer
       than a cycle.
     - Replica-biased V_B and bounded lift keep the latch inputs 0.2 V above
       threshold.
     - slice_gain (g_cm_latch); latch_decide at ss_cold.
     - open
   * - DR3
     - high
     - Group switches to VREF and to VSS leave different channel charge on the
       floating plates, moving the outer thresholds by up to 1.2 LSB.
     - Every group switch is bootstrapped from its own rail; calibration ties
       all rails to VZ.
     - bank thresholds at t = -7 and +7 in both windows.
     - open
   * - DR4
     - high
     - A one-sided reference assignment makes G's common mode depend on the
       threshold.
     - Balanced assignment, 28 or 29 units on VREF in every comparator, checked
       by the core generator.
     - spice/make_core.py check; bank thresholds in both windows.
     - fixed
   * - DR5
     - high
     - SHORT sampled one pin on both sides, so the calibration common mode
       followed the input.
     - Halves A and B; under SHORT both arrays hold half A on INP and half B
       on INN through crossing switches of the same size in each slice.
     - held_input rows (adc_ramp_held at ss_cold with -320 and +320 mV held);
       short_levels; cal_inputs.
     - fixed for the ramps; comparators 1 and 15 still follow the held input
       by up to 1.75 mV at G
   * - DR6
     - high
     - beta left out the floating arrays seen through their plate parasitics.
     - beta includes C_F; C_bp under 3% of C_S; dummies on the G switches only.
     - mpa_gain and slice_gain with the kit's junction areas.
     - fixed
   * - DR7
     - high
     - The kit's MOS model is quasi-static by default, so the varactor empties
       instantly in simulation.
     - Varactors use rfmode = 1.
     - mpa_gain with rfmode 0 and 1.
     - fixed
   * - DR8
     - medium
     - A 1 mV trim step spans only -16 to +15 mV, and truncation leaves a whole
       step.
     - Step 1.3 to 2.2 mV, HALF after the search.
     - slice_gain trim_step_mv and trim range; bank offsets and residuals.
     - open
   * - DR9
     - medium
     - Fifteen arrays on INP behind 100 ohm do not settle in a short TRK.
     - TRK of at least 1.8 ns; each bank slice behind 1.5 kohm.
     - clkgen_phases (TRK width); bank; adc_ramp with the shared input.
     - fixed
   * - DR10
     - medium
     - Device count and Newton iterations put CI over its time on two cores.
     - Device budget 1,750, whole-core rows without mismatch, ramps in parallel.
     - Measured CPU per cycle of the core, in the datasheet.
     - open
   * - DR11
     - high
     - A replica fed through a resistor gives about 1 V of overdrive at ff_hot,
       so the channel never empties.
     - eucwin_bias holds the replica's overdrive with a loop.
     - bias_op, bias_loop and bias_startup at the three corners.
     - fixed; open in part
   * - DR12
     - high
     - Plate junctions at different voltages on the two sides during the lift
       move the outer thresholds.
     - C_bp under 3% of C_S, small plate-side drains.
     - bank thresholds at t = -7 and +7 in both windows.
     - open
   * - DR13
     - high
     - A half-step offset present during the search shifts every trial level.
     - HALF switched in only when DONE rises.
     - Controller bench (cal_cosim); bank residuals.
     - fixed
   * - DR14
     - medium
     - Full-scale coarse input lifts one G above VDD + 0.4 V.
     - Bounded control swing or a clamp on G.
     - mpa_gain, G maximum at full-scale coarse input.
     - open

3. Findings on the revised plan
===============================

A second reading of the plan and the specification gave three more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 20 10

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - DR15
     - high
     - Core wiring that gives one slice's trim to another is invisible when
       every slice is nominal, and calibration then drives both trims to their
       ends.
     - The core generator wires TRIM[5(k-1)+b] and CMP[k-1] to slice k, and a
       test reads the generated netlist back.
     - tests/test_core_wiring.py; adc_sine with two mismatch samples.
     - fixed
   * - DR16
     - high
     - The arrays push about 0.15 mA into VZ during calibration, which a
       high-impedance divider turns into tens of mV of common-mode error.
     - A low-impedance VZ divider switched in only while ZERO is high.
     - bias_op (vz with ZERO high); bank, which holds the real divider.
     - open
   * - DR17
     - high
     - A sign-and-magnitude reading of TRIM against a two's-complement
       controller applies -1 as -15 steps.
     - TRIM is two's complement, -16 to +15, monotonic; CMP = 1 keeps a trial
       bit; HALF acts towards increasing TRIM.
     - latch_trim (monotonic offset); cal_cosim (final trims).
     - fixed at tt; open at ff_hot

4. Findings on the first landing
================================

The first landed core was read block by block and its benches were run
outside CI at the three corners and two crossings. The findings continue the
numbering. Later, one more reading of the revised plan, with the landed
netlists, gave DR30 to DR34.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 20 10

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - DR18
     - high
     - Three fixed RC stages after the rising edge put LAT after the falling
       edge at ss_cold, so no comparator decides there.
     - Self-timed phases: REF, BST and LAT each start when the event before
       them is seen done, and the track starts when a replica comparator has
       decided.
     - clkgen_phases and slice_gain at three corners and the crossings
       (benches/crossings.py).
     - fixed at tt and ff_hot; open at ss_cold (conversion 3.6 ns)
   * - DR19
     - high
     - Fine errors of about +0.7 and -0.7 LSB at comparators 6 and 10 in every
       mismatch sample.
     - Find and remove the cause with a separating run.
     - plate_terms (plate terms in conversion and under ZERO); bank offsets
       under ZERO beside those in conversion; threshold rows.
     - cause found; removed by the split comparison node (DR36)
   * - DR20
     - high
     - V_B falls 67 mV at ss_cold under the per-cycle charge of fifteen slices.
     - Gain at the pass gate with a fixed operating point, a series-RC zero, a
       40 um pass device.
     - bias_loop at three corners and five crossings (full_shift_mv).
     - fixed
   * - DR21
     - high
     - A whole-core cycle costs 31 s of CPU.
     - Phase generator with few edges, KLU, benches that spend no cycle they
       do not need.
     - adc_ramp's cost figures; the CI wall time.
     - open after three attempts and a fourth search (31.9 s at tt in the CI
       run of d66a2e0); the 0.125 LSB ramps run outside CI (adc_ramp_full)
   * - DR22
     - medium
     - CI ran 24 sign-off jobs on 8 cores against wall-clock limits.
     - One job per core.
     - .ci/run.
     - fixed
   * - DR23
     - high
     - G reaches 1.84 V at full-scale coarse input; the bootstrap driver puts
       1.5 to 1.6 V across one oxide at turn-on.
     - No oxide above 1.5 V with full-scale input.
     - boot_drive (max_oxide_v); a full-scale bench.
     - open
   * - DR24
     - medium
     - The fixtures' decoupling is called on-chip but is many times the
       converter's area; VREF sags 12.6 mV under ZERO.
     - The datasheet states what VREF and VDD need.
     - bank with the stated network; datasheet pin table.
     - open
   * - DR25
     - medium
     - The bank's B halves never see the bus switches.
     - adc_ramp reads every threshold from its code transitions.
     - adc_ramp_full (ramp_threshold_error_lsb).
     - placed at tt and ff_hot in both windows (CI run of d66a2e0); not at
       ss_cold; outside CI since then
   * - DR26
     - medium
     - The stability bench had no loop gain, and start-up was judged against
       its own final value.
     - Loop gain by double injection with the real load; start-up against the
       operating point.
     - Rows bias_stability and bias_startup at every corner.
     - fixed
   * - DR27
     - medium
     - adc_ramp's limit cannot hold its run.
     - A limit from the measured run, after DR21.
     - adc_ramp rows.
     - open: adc_ramp_full has 150 minutes against 81 to 97 measured, but the
       six ramps end about 130 minutes into CI, past its two hours, so CI's
       adc_ramp runs the calibration and a 1 LSB screen and the ramp rows are
       pending
   * - DR28
     - medium
     - Offset sigma of 6 to 9 mV nears the end of the trim range.
     - Input pair and trim range for 3.5 sigma.
     - bank offsets and trims.
     - open
   * - DR29
     - low
     - Encoder and output register are written by generators.
     - Hand-written netlists.
     - Reading.
     - open
   * - DR30
     - high
     - With a 1.0 ns latch at ss_cold the conversion cannot end within 2.2 ns.
     - A latch that decides 0.1 mV within 0.45 ns at ss_cold.
     - latch_decide; clkgen_phases (lat_to_reset_ns).
     - open
   * - DR31
     - high
     - Benches read CMP at a fixed time after the edge.
     - Benches advance to the conversion's end (TRKG rising) and check that
       every decision sits at a rail.
     - bank (late_conversions, decisions_off_rail); slice_gain (off_rail,
       late).
     - fixed
   * - DR32
     - high
     - Unbounded self-timed phases freeze in calibration.
     - Every edge restarts the conversion; every completion event holds with
       ZERO high.
     - clkgen_phases with ZERO high (names ending in _zero); bank calibration.
     - fixed
   * - DR33
     - medium
     - Track cut to 1.6 ns; the bank feeds its B halves from its own pins.
     - Track of 1.8 ns restored; bus switch copy in the bank.
     - clkgen_phases (track_ns); bank.
     - track fixed at tt and ff_hot; bus copy in the bank, gated by the real
       bus bootstraps
   * - DR34
     - medium
     - The cost budget was set at tt only and cannot meet a 30-minute CI.
     - 12 s at tt and 15 s at ss_cold; CI time stated against the aim.
     - adc_ramp cost figures; README.
     - CI time stated (64 minutes in the CI run of 3449964, without the
       0.125 LSB ramps; 132 minutes with them in that of d66a2e0); cost open
       with DR21

5. Findings on the second landing and the third revision
========================================================

The second landing was read and run outside CI, which gave DR35 to DR44;
a reading of the plan's revision for the split comparison node gave DR45
to DR49, and an audit of the benches and tests gave DR50 to DR56. The
statuses below follow the runs named in the design note on the split
comparison node.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 20 10

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - DR35
     - high
     - At ss_cold REF, the float, the boost, the decision and G's reset run
       in series on G: the conversion takes 3.57 ns and the track 0.44 ns.
     - Split comparison node: a freeze pair between each array's top plate T
       and G, and a G reset switch, so the array tracks while G boosts and
       the latch decides.
     - clkgen_phases (freeze_ns, track_ns, lat_to_grst_ns); slice_gain;
       adc_ramp at ss_cold.
     - split node in the core; at ss_cold the track is 1.83 ns, but the
       freeze comes 1.47 ns after the CLK pin's edge against 1.4 ns and G's
       loop ends 0.2 ns before the next edge (slice_gain deck, timing run);
       open
   * - DR36
     - high
     - Thresholds frozen as the plates float carry a rail-dependent plate
       charge that calibration cannot see (0.83 to 1.49 LSB fine).
     - Freeze at equal potentials: the freeze pair opens before any group
       switch releases.
     - bank without mismatch at three corners; bank rows.
     - in the core; figures in the design note on the split comparison node
   * - DR37
     - high
     - What the track leaves on the plates depends on the rail each group
       came from, and ZERO cannot see it.
     - Plate short: the rails leave their sources and are shorted with the
       group switches still closed.
     - clkgen_phases (rail_spread_at_release_mv); a settling bench.
     - in the core: the rails are within 0.6 mV of each other as REF falls at
       ss_cold; the settling bench is not built
   * - DR38
     - high
     - A whole-core cycle costs 31 to 34 s of CPU; the specification's ramps
       run outside CI.
     - Quasi-static varactors, options chosen on the new circuit, the ramp in
       CI.
     - adc_ramp cost figures; make settings; CI wall time.
     - open: the ramp stays outside CI (design note on the split comparison node)
   * - DR39
     - high
     - slice_gain met its gain and trim rows on loads lighter than the
       core's.
     - slice_gain loads the slice as the core does.
     - slice_gain at three corners.
     - fixed in the bench; the rows' figures are in the design note on the split comparison node
   * - DR40
     - medium
     - The RF-card varactors simulate on the standard card once drawn.
     - Standard card in the schematic at a length where it is valid.
     - mpa_gain; design note on the varactor card.
     - fixed: 7/0.5 um, transit 32 ps against a boost rise of 170 to 190 ps
       at ss_cold
   * - DR41
     - medium
     - G reaches 1.84 V at full-scale coarse input; the bootstrap's turn-on
       puts 1.52 to 1.65 V across one oxide.
     - A clamp on G's overdrive for far inputs; a bootstrap turn-on within
       1.5 V.
     - An oxide bench.
     - open: G reaches 1.8 V at full scale (mpa_gain); no oxide bench
   * - DR42
     - medium
     - The bootstrap's release kicks its source node by 170 to 400 mV into
       100 ohm.
     - Disconnect the capacitor's bottom from the source before its top
       moves.
     - boot_drive (src_kick_release_mv).
     - open: about half of the kick is the load's own channel charge (design
       note on the bootstrap release)
   * - DR43
     - medium
     - The mode masters float while CLK is low.
     - A keeper on each master.
     - clkgen_phases with the clock held low for 1 us at ff_hot.
     - fixed: RANGE, ZERO and SHORT unchanged over 1 us
   * - DR44
     - medium
     - Thresholds after calibration depend on the run's history.
     - Find the memory with the settling bench and remove it.
     - Two bank runs with calibrations of different length.
     - open: not run
   * - DR45
     - high
     - With G joined to T before the next edge, G's loop stays in series with
       the cycle at ss_cold.
     - G stays on V_B past the edge and joins T before REF; the budget names
       G's whole loop.
     - clkgen_phases at ss_cold and the crossings.
     - in the core; GRST rises 0.18 ns before the next edge at ss_cold
       (slice_gain timing run), a thin margin
   * - DR46
     - high
     - A varactor short enough for the standard card has a higher threshold,
       so the overdrive before the boost falls below 0.2 V.
     - L = 0.5 um, boost rise of at least 0.15 ns, bias replica at the
       varactor's length.
     - bias_op; mpa_gain.
     - 0.19 V at ss_cold in mpa_gain with the core's C_O, 6 mV short; open
   * - DR47
     - medium
     - The cost budget was set on the netlist before the split.
     - Budget on the split netlist: 15 s at tt, 18 s at ss_cold.
     - adc_ramp cost figures.
     - open: the design note on the split comparison node
   * - DR48
     - medium
     - Without C_F, G's boosted capacitance falls and its lift at ff_hot
       passes VDD + 0.4 V.
     - C_O sized for the lift; ss_cold gain target 2.0.
     - mpa_gain (g_max at ff_hot); slice_gain.
     - C_O of 2 x 1.2 um: G at most 1.45 V at ff_hot for inputs short of full
       scale; gain under 2.0 at ss_cold
   * - DR49
     - medium
     - After the freeze T swings by up to the threshold while the latch
       integrates.
     - A freeze pair with its middle node clamped to V_B, G's route shielded
       from T.
     - bank offsets in conversion against those under ZERO.
     - in the core: the pair's middle node is clamped; 0.1 fF of T-to-G
       coupling is left in the schematic as the shielded route's estimate
   * - DR50
     - high
     - Late conversions, mid-rail decisions and unbracketed searches are
       counted but not acted on, and the bisection spans cap the figures.
     - A bench with such a case prints no figure and names the comparator and
       the case; spans cover the trim range.
     - tests/test_search.py (SearchFaults); bank; slice_gain.
     - fixed: bank, cal_inputs and settings_check raise, slice_gain stops
       with exit code 1; spans cover +/-30 mV fine and +/-80 mV in slice_gain
   * - DR51
     - medium
     - slice_gain reads a conversion that never started as valid.
     - Count it late.
     - slice_gain (late_start).
     - fixed
   * - DR52
     - medium
     - adc_post's tests pass with its figures replaced by zeros; no coarse,
       sine or garbled case.
     - Known-answer tests for every figure a row reads.
     - tests/test_adc_post.py.
     - open: not extended
   * - DR53
     - medium
     - The sine row reads the best of 201 aperture delays.
     - Judge at a measured aperture delay; a planted 1 LSB error must
       survive.
     - tests/test_adc_post.py; adc_sine.
     - open: not changed
   * - DR54
     - medium
     - bias_startup and clkgen_phases load their blocks lighter than the
       core.
     - Load as the core does.
     - bias_startup and clkgen_phases at three corners.
     - clkgen_phases fixed (every bootstrap, the freeze driver, the reference
       network); bias_startup open
   * - DR55
     - low
     - Some printed figures are partly assumed.
     - Measure each at its corner or drop it.
     - bias_op, bias_loop, latch_trim.
     - open: not changed
   * - DR56
     - low
     - Statuses and pending reasons did not follow the figures.
     - Statuses follow the measured figures.
     - Reading.
     - this table
   * - DR57
     - high
     - At ss_cold a calibration with -320 mV held left the thresholds 0.3 to
       1.2 LSB low: the halves reached their pins by different paths.
     - Same path for each pin on both sides.
     - held_input rows; short_levels.
     - fixed

6. Status
=========

The status above follows from the runs named in the datasheet and in the
design notes. The open findings are explained below.

* DR1 and DR2. The slice decides at every corner with the self-timed clock
  generator: the parametric gain is 2.41 at tt, 1.85 at ss_cold and 2.30 at
  ff_hot, with the latch inputs at about 1.13 V at tt (slice_gain,
  g_cm_latch). The latch decides 0.1 mV in 0.55 ns at tt and about 1.0 ns at
  ss_cold (latch_decide, 0.95 V input common mode), against 0.25 and 0.45 ns.
* DR3, DR12 and DR19. In the second landing the systematic errors at
  comparators 6 and 10 came from the plates: every group-switch gate falls
  to VSS, so plates on VREF froze about 10 mV lower than plates on VSS, and
  the four rail bootstraps drive 14 to 47 um of switches each (design note on
  plate errors that calibration cannot see). A rail-level release cut the
  nominal bank's errors to 0.36 LSB fine and 0.08 LSB coarse at tt and
  ff_hot but stopped every ss_cold transient, so it was not taken into the
  core. The split comparison node now freezes the threshold before any group
  switch releases, so these plate terms no longer reach it (DR36).
* DR5 and DR57. Under SHORT the P array's B half and the N array's A half
  cross, so each pin reaches both arrays through the same half, switch and
  bootstrap (design note on the calibration that followed the held input).
  The rows held_input_fine_ramp_missing_codes and
  held_input_fine_ramp_bubbles run the fine ramp at ss_cold after a
  calibration with -320 and +320 mV held, in two mismatch samples; before
  the crossing every run missed one code, after it none misses a code or
  shows a bubble (figures in the datasheet). Comparators 1 and 15 still
  follow the held input by up to 1.75 mV at G, through the rails' settling
  at the freeze (pending item cal_input_levels). The slice bench cal_inputs
  has not run on the split comparison node.
* DR8 and DR17. The trim step is 2.20 mV at tt, 1.45 mV at ss_cold and
  2.46 mV at ff_hot (slice_gain), within the specification's 2.5 mV; at ff_hot
  the step from -1 to 0 is still -0.35 mV.
* DR10 and DR21. The core has 1,914 devices and a whole-core cycle costs
  31.9 s of CPU, 323 accepted and 129 rejected points and 1,661 Newton
  iterations at tt (adc_ramp in the CI run of d66a2e0, every core busy),
  against 12 s. PSP evaluation takes 70 % of the CPU and the drivers set
  nearly every point. Settings, the self-timed clock generator with KLU, and
  the search after a profile are the three attempts recorded in the design
  note on the whole-core simulation time; a fourth search (section 6 there)
  found no setting or drive change that holds. With the bank's nine runs
  first, six 97-minute ramps end about 130 minutes into CI, past its two
  hours, so the ramp of 0.125 LSB a sample runs as ``make sim`` and CI runs
  the calibration and a 1 LSB screen.
* DR11 and DR20. The loop holds V_B 0.58 to 0.69 V above the varactor
  threshold and moves by at most 2.6 mV under fifteen slices' charge and a
  20 uA step at the three corners (bias_op, bias_loop).
* DR14. G reaches 1.83 to 1.84 V at full-scale coarse input (mpa_gain). No
  clamp is built yet.
* DR15. The trim, decision and rail wiring of the generated core is checked by
  tests that plant swapped trims, decisions and rails. adc_sine runs the
  whole core with the two fixed-seed mismatch samples of its row, so the
  controller trims fifteen mismatched slices through the core's own wiring
  (worst code error 1 LSB in both, CI run of 3449964).
* DR16. The switched VZ divider (about 250 ohm, 1.3 mA from VREF while ZERO is
  high) moves by 8 to 10 mV under the 0.15 mA of calibration (bias_op),
  against about 5 mV in the error budget.
