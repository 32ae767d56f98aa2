Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults they could show. A second review
of the plan added the cases S1 and S2. The table keeps each case, the fix taken in the
circuit, and the test or run that covers it. Where the covering run does not exist yet, the
item stands in ``signoff/pending``.

The whole circuit on transistors was reviewed again on benches of the reviewers' own at
every corner. That review found the cases L1 to L3, and the repair of L1 and L2 added a
block and a path, so it was read against the specification by one more reviewer who had
no part in it (cases A1 onwards).

The plan for the current limit and the drawn regulator was read by one more reviewer, by
hand estimate (cases C1 to C9). The cases of the limit are in the table below. Those of the
drawn regulator (C1, C2, C7, C9) wait for its layout and stand in ``signoff/pending``.

The drawn core was reviewed once more by reading every cell, bench and document and with
benches of the reviewer's own at the four corners (cases D1 to D7).

The plan for the pass-current floor that replaces the minimum load, and for the exit from
dropout, was read by one more reviewer, by hand estimate (cases F1 to F5). The floor of F1,
F2 and F5 is built. The hold of the soft start (F3, F4) is not, and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Undershoot for 10 uA to 10 mA in 1 us at VIN 1.8 V. The pass device must move its VSG by
       0.45 to 0.6 V, and feedforward coupling plus 4 uA of OTA slew leave about 0.4 V of undershoot.
     - serious
     - The window's low side switches a 20 uA pull-down onto the gate when the copy falls under
       0.5 times its balanced value.
     - ``undershoot`` at every corner, ``undershoot_vin`` at VIN 1.6 and 3.3 V
   * - R2
     - Release recovery. After MN fires, the OTA's net pull-up on the gate is only 2 uA, so the pass
       device and MN fight for several microseconds.
     - serious
     - The high side also switches a 20 uA pull-up onto the gate.
     - ``release_recovery`` at every corner; the run with MN's gate tied low comes with the model
       and is pending
   * - R3
     - MN at several milliamps carries VOUT through the 1% band before the comparator lets go, and
       the output rings. A limit cycle would also force nanosecond steps through every static run.
     - serious
     - MN's gate is fed by a current-starved driver into a diode, so MN's peak is a mirror of an
       8 uA bias current (about 220 uA). The driver's input node carries a diode load of its own,
       so the TRTE loop has one slow node, and a project bench forces TRTE on and measures its margin.
     - step bench, ``trte_loop_*`` rows, ``sink_off`` and ``startup`` rows, CI run time
   * - R4
     - At VIN 3.3 V the copy device and the mirror outputs see far larger drain voltages than
       their diodes. At minimum length DIBL moves the copy past the 1.5 times threshold at rest.
     - serious
     - The copy device is at L = 2 um and the TRTE input mirror at L = 6 um, both in moderate to
       strong inversion. The pbias mirror is cascoded, because its drain otherwise follows VIN and
       moved every threshold by 12% over the VIN range.
     - ``sink_off`` (4 corners, VIN 1.6 and 3.3 V, 16 seeds), ``trte_threshold_*`` rows at both VIN
   * - R5
     - An MN of 30 um by 0.6 um gives the wrong peak current and leaks 3 to 25 nA at ff_hot.
     - serious
     - MN is 40 um by 1 um, forty times its gate diode, sized from the models. A 100 nA sink on
       MN's gate keeps the leakage of its driver out of MN.
     - ``sink_off`` at ff_hot, ``sink_leakage`` and ``sink_peak_bound`` on the TRTE block bench
   * - R6
     - Devices whose gates can swing to VIN below the kit's rated length for 3.3 V (hv PMOS
       0.5 um, hv NMOS 0.6 um).
     - serious
     - Every device is at its rated length or longer. The pass device is 3 mm at 0.5 um.
     - ``tests/test_ratings.py`` reads every cell
   * - R7
     - With en low or ibias absent, the high comparator node floats. On enable, the holds release
       while pbias is still charging.
     - serious
     - Disable holds the comparator nodes, trte_in, MN's gate and VOUT, and is released only once
       pbias carries current.
     - ``disabled_*`` rows, ``startup`` rows, ``tied_enable_*`` rows
   * - R8
     - A 50 MOhm ibias source takes 16% of the bias at ss_cold.
     - minor
     - Every bench's ibias source has 1 GOhm in parallel.
     - ``ground_current``, step bench at ss_cold
   * - R9
     - A shorted Rz as planted fault keeps its phase margin, so it fails no row.
     - serious for sign-off
     - The planted faults are the high threshold at 3 times, Cc at a third, and Cff_t on the wrong
       node in the layout.
     - signoff's faults check (pending until the faults are built)
   * - R10
     - A final value taken at the end of a short window reads a slow tail as settled.
     - serious
     - Release recovery is measured to the settled 10 uA value taken before the up-step. A
       release that has not settled by the end of a record running 20 us past the peak is
       given as a lower bound (a miss), and a shorter record gives no figure.
     - ``tests/`` known-answer cases, including a slow linear tail, a tail unsettled at the
       end of the record and a record too short for a bound
   * - R11
     - The stability estimate left out pole splitting, so 20 pF of gate-to-vout capacitance gives
       under 50 degrees at ss_hot.
     - minor
     - Cc plus Cff_g is about 30 pF.
     - ``phase_margin`` and ``gain_margin`` at every corner
   * - R12
     - A static deck whose time step is capped at 10 ns takes most of the CI budget.
     - minor
     - The static deck runs with a 100 ns step.
     - CI run time in the README
   * - S1
     - en tied to vin, VIN ramps to 3.3 V and ibias arrives later. If disable follows en alone, the
       pass gate floats and VOUT follows VIN until the bias is up.
     - serious
     - Disable stays asserted until pbias carries current, and it drives the OTA's gate pull-up as
       well as the TRTE holds.
     - ``tied_enable_vout_before_bias`` (pending: VOUT still reaches 0.13 to 0.21 V at VIN
       0.65 V) and ``tied_enable_startup``
   * - S2
     - An MN gate that swings to VIN makes MN's current grow with VIN, about 1.2 mA at ff_hot and
       3.3 V, and no release step runs above VIN 1.8 V.
     - serious
     - MN's gate is clamped by its diode, so its current is bounded by a bias current whatever
       VIN is. The step bench runs at VIN 1.6, 1.8 and 3.3 V at every corner.
     - ``sink_peak_bound`` at VIN 1.6 and 3.3 V, ``release_recovery_vin``, ``overshoot_vin`` and
       ``undershoot_vin``
   * - L1
     - Line step. VIN 1.8 to 3.3 V and back in 1 us at 1 mA moved VOUT by 570 to 800 mV. Above
       the loop's crossover the pass gate is held by the 30 pF of fs_comp to VOUT, so VSG moves
       with VIN, and the window's 20 uA sources moved the gate at 0.6 V/us against 1.5 V/us.
     - serious
     - A VIN edge boost in fs_trte. A node held by 1.9 pF to vss and biased by a diode carries
       C dVIN/dt. On a rise the diode adds 16 times that current to the 20 uA pull-up limit, and
       on a fall a comparator discharges the node into a diode that sinks 16 times its current
       from the gate. Both are off at rest.
     - ``line`` bench, ``line_rise``, ``line_fall``, ``line_rerise`` and their recoveries at
       every corner; PSRR from 10 Hz to 1 MHz printed by ``psrr``
   * - L2
     - Start-up from enable at VIN 3.3 V and 1 mA. The low side sees no copy current, pulls the
       gate until VOUT has passed 1.2 V and VOUT peaks at 1.25 to 1.38 V, above the band.
     - serious
     - fs_softstart filters the reference into the OTA (2 MOhm, 4 pF) and empties the filter
       while disabled, so VOUT approaches its target from below.
     - ``startup_peak`` on the static bench at the static rows' conditions (4 corners, both VIN,
       3 loads, 16 seeds); ``startup`` for the longer start-up
   * - L3
     - A fresh machine. ``make step`` failed at once without numpy, spicelib and matplotlib, and
       requirements.txt lacked matplotlib.
     - serious
     - The Makefile makes a virtual environment from requirements.txt (matplotlib added), puts
       it first on PATH for the benches' post scripts, and every target depends on it.
     - ``bash .ci/run`` on a clean clone with an empty HOME, which calls ``make check``
   * - A1
     - A first repair of L1 with a 60 uA pull-down at all times. At ss_cold, 10 uA, VIN 1.6 V and
       one mismatch seed the two sides of the window fired each other and VOUT cycled between
       1.11 and 1.34 V for the whole static run. The start-up peaked at 1.27 V at ff_hot, and one
       seed took 7 us to recover from the release at tt.
     - serious
     - The pull-down is 20 uA at rest, and the falling half of the edge boost adds current only
       while VIN falls.
     - ``vout``, ``sink_off``, ``startup`` and ``startup_peak`` (16 seeds at every corner),
       ``release_recovery_mismatch``
   * - A2
     - While disabled the edge node had only leakage paths, because its bias comes from nbias.
       The first operating point failed in 17 of 96 static runs at ss_cold.
     - serious
     - Holds pull the edge node to vin and the fall node to vss while disabled.
     - every static run at every corner, ``disabled_*`` rows
   * - A3
     - The line rows had no reason for a bench that sets VIN itself, so signoff refused to run
       them over corners with different vdd.
     - serious
     - Each line row gives its reason, as the locked dropout row does.
     - ``line_*`` rows in ``signoff run``
   * - A4
     - The 60 uA pull-down of A1 had three times wider switches on the low comparator node, which
       rose more slowly, so the undershoot grew at every corner (317 mV at ss_hot).
     - serious
     - The switches are back to 2 and 4 um with the 20 uA sources.
     - ``undershoot`` and ``undershoot_vin`` at every corner
   * - A5
     - A VIN fall left the edge node 0.75 V above VIN, discharged by 100 nA, so the boost was
       missing for about 25 us and a rise 10 us after a dip overshot by 433 mV at tt.
     - minor
     - The fall comparator discharges the edge node while VIN falls.
     - ``line_rerise`` and ``line_rerise_recovery`` (the line bench rises again 10 us after its
       fall)
   * - A6
     - en tied to vin with the reference and bias present and VIN ramped slowly (0 to 3.3 V in
       100 us at ff_hot): VOUT follows VIN up to 1.30 V, because the soft start is over before
       VIN gives the loop headroom. The circuit before the soft start did the same.
     - minor
     - The soft start's time constant is 8 us, so a 100 us ramp no longer leaves the loop in
       dropout after it, and a capacitor from vin mirrored out of vref_soft (capped at
       10 nA) lowers the target by the OTA's offset while VIN rises. Peaks 1.2032 to
       1.2261 V over the corners in CI (see the design failures).
     - ``vin_ramp_overshoot`` on the vin_ramp bench at every corner
   * - A7
     - Release recovery at ss_hot over mismatch: 2 of 16 seeds recovered in just over 5 us
       (5.07 us worst) in the circuit of A1.
     - minor
     - None beyond A1. With the 200 kOhm minimum load of D6 the 16 seeds at ss_hot and VIN
       1.8 V recover in 1.68 to 3.08 us (CI run of revision ff12a57), against 1.93 to 4.43 us
       before it.
     - ``release_recovery`` at ss_hot, ``release_recovery_mismatch`` at tt,
       ``release_recovery_mismatch_hot``
   * - C3
     - In a short the OTA's tail (4 uA) and the window's low side (20 uA) pull the gate down, so a
       pull-up of unity gain would settle at 39 to 54 mA, and the removal starts from a
       saturated OTA.
     - serious
     - fs_limit's pull-up is a mirror of gain 21 to 22 with a ceiling of 78 to 102 uA. The limit
       settles at 20.2 to 21.6 mA against 24 uA of pull-down and 24.6 to 26.0 mA against 70 uA.
       In the CI run of revision ff12a57 the removal overshoots by 68.4 to 136.7 mV and
       recovers in 2.75 to 4.05 us.
     - ``limit_pull_up_gain``, ``limit_budget``, ``limit_budget_fall``,
       ``short_removal_overshoot``, ``short_removal_recovery``
   * - C4
     - A threshold of 150 to 300 pbias units would add 12 to 24 pF to pbias and slow start-up.
     - serious
     - The sense finger is 1:200 and its current is mirrored 5:1 down, so the threshold is 20 uA
       from two short, wide pbias mirrors, which add 250 to 270 fF to pbias.
     - ``limit_pbias_load``, ``startup`` at every corner
   * - C5
     - Limit transients over 16 seeds would add about 16 minutes to CI.
     - serious
     - Only the operating point into 1 Ohm runs over 16 seeds. The short and 40 Ohm transient
       runs once at each corner and VIN (about 45 s a run at tt).
     - ``limit_mismatch``, ``limit_mismatch_in_limit``
   * - C6
     - In a short no servo can hold the sense drain at VOUT, and at VIN 1.6 V the finger may read
       high.
     - minor
     - The sense drain stays above vout in a short, so the finger reads low and the limit errs
       high (stated in fs_limit). The threshold leg's cascode takes its gate from the sense
       drain, which stays above the mirror diode, so the leg works in a short.
     - ``limit_fall`` and ``limit_one_ohm`` at VIN 1.6 and 3.3 V, ``dropout``, the planted fault
       ``cascode_on_vout``
   * - C8
     - Dummies that share diffusion with the sense finger are not shorted dummies for netgen, and
       a fifth-width finger is no unit copy.
     - minor
     - The sense device is one whole 15 um finger. Its dummies must sit on their own diffusion
       when fs_pass is drawn.
     - ``limit_sense_ratio`` on fs_pass beside fs_limit, LVS of fs_pass when drawn
   * - D1
     - The TRTE input mirror (XMI0 to XMI3) and the OTA's copy device XM5 were single fingers in
       plain rows, so the ratios that set the thresholds were not common-centroid.
     - minor
     - Each device is split into equal fingers, and each output is placed common-centroid with
       its diode in two rows, with dummies at the row ends.
     - LVS of fs_trte and fs_ota, ``trte_threshold_high`` and ``trte_threshold_low`` over 16
       seeds, the core rows in ``signoff/core.toml``
   * - D2
     - Power-up was run at one VIN ramp of 100 us only, although the VIN edge boost and the
       ramp compensation each serve a range of rates.
     - serious
     - The ramp compensation's cap is raised from 10 to 20 nA. The dropout exit of ramps near
       160 to 320 us at ff_hot is not mended (three attempts in the design failures).
     - ``vin_ramp_rates`` (pending), ``vin_ramp_overshoot`` at 100 us
   * - D3
     - At start-up VOUT jumped to about 0.85 V and rippled by about 45 mV before it followed the
       soft start, because the window's low side toggled while vref_soft was below the OTA's
       input range. A fall boost fired by the edge node's release adds to it.
     - minor
     - Not mended. Both causes are traced to fs_trte, and the attempts are in the design
       failures.
     - ``startup_fall`` (pending)
   * - D4
     - Release recovery over 16 seeds at ss_hot reached 4.43 us against 5 us, shown by no row.
     - minor
     - A row holds it. The minimum load of D6 took the worst seed to 3.08 us, inside the aim
       of 3.5 us. Lower high thresholds and more feedforward were tried as well and are
       recorded in the design failures.
     - ``release_recovery_mismatch_hot``
   * - D5
     - The mean of rise and release recovery missed its stretch row and was printed only in
       signoff's notes.
     - minor
     - It stands in ``signoff/pending`` under a key of the project's own, with its figure.
     - ``mean_recovery`` (stretch)
   * - D6
     - With no load beyond the divider VOUT ran in a relaxation cycle of about 25 us, 124 to
       215 mV peak to peak, because the loop has no phase margin below a few uA.
     - serious
     - A 200 kOhm minimum load in fs_softstart, about 6 uA at tt, which cost as much ground
       current. The pass-current floor of F1 and F2 has since taken its place.
     - ``no_load_vout`` and ``no_load_ripple`` at every corner, ``ground_current``
   * - D7
     - The block diagrams gave the soft start 1.5 pF where fs_softstart holds 4 pF.
     - minor
     - The diagrams say 4 pF.
     - a reading of the block diagrams in the README and the datasheet
   * - F1
     - No load, every corner. A floor of gain 1 to 3 with I_T near 6 uA leaves 3.3 to 4.7 uA
       on the pass device and 33 to 42 deg of phase margin, and the relaxation cycle returns.
     - serious
     - fs_floor sinks K (I_T - I_pass) below I_T, with K of 5.2 to 6.5 and I_T of 7.95 to
       8.5 uA over the corners, clamped at 10.3 to 10.9 uA. At no load the pass current is
       near 7.2 uA.
     - ``no_load_phase_margin`` and ``no_load_gain_margin`` at no load, 2 uA and 5 uA,
       ``no_load_ripple``, ``ground_current_*``, ``floor_sink_light_load*``, ``floor_*`` on
       the block bench
   * - F2
     - Release from 10 mA to no load. The unloaded loop starts to cycle at once, while the
       slow floor takes 17 to 100 us to turn on.
     - serious
     - MN's gate is mirrored 1:20 onto the floor diode and presets the sink to its clamp within
       about 0.5 us. XCF holds it there until the pass current has passed I_T. The clamp
       device is short, so the preset kicks the bias little.
     - ``release_to_no_load``, ``no_load_tail`` and ``undershoot_from_no_load`` at every
       corner, ``floor_preset`` on the block bench, the planted fault ``floor_preset_off``
   * - F3
     - A soft-start hold of a few nA cannot hold the filter, which is fed through 2 MOhm.
     - serious
     - Not built. On the 160 us ramp vref_soft leads vfb by only 25 to 62 mV in dropout,
       so a hold at vfb + 100 mV never acts there. A hold on dropout while VIN rises met the
       slow ramps but was not kept, and a restart through the filter after a short cannot
       meet the 10 us recovery row (design failures).
     - ``vin_ramp_rates`` and ``short_removal_peak`` (pending)
   * - F4
     - A hold near vfb + 50 mV would park the OTA on the window's low threshold in limit.
     - serious
     - Not built, as F3.
     - ``heavy_limit_cycle`` and ``short_limit_cycle`` stand for the circuit without the hold
   * - F5
     - Without the minimum load the disabled operating point of a seed at ss_cold and VIN
       3.3 V, and the tied-enable run, may be lost again.
     - serious
     - No resistor took its place, because XMOD holds vout at vss while disabled. The lost
       points were the sparse solver's, on stack nodes that only leakage defines at -40 C,
       and the benches that start disabled use KLU, which finds every seed. The floor's
       nodes sit at a rail while disabled.
     - ``disabled_nodes_mismatch`` (16 seeds at ss_cold, VIN 3.3 V), ``disabled_*`` and
       ``tied_enable_*`` at every corner, the static rows over 16 seeds
