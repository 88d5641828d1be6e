Design review
=============

The plan of the Nikspread macro was reviewed before design work by reviewers who
had only the requirements and the plan. Each finding below was shown with a
concrete failing case. The table gives the fix that was adopted and the test or
run that now covers it. A second reading of the plan added the cases C1 to C3, a review of the first
whole macro and of the revised plan added L1 to L7 and M1 to M5, and a review of the
signed-off macro added S1 to S5 and N1 to N5. A review of the assembled macro and of the
plan for the 128-slice version added P1 to P10, whose fixes the 128-slice version now
carries, and a reading of the datasheet added D1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Input and reference pairs at 0.15 by 0.13 um give 39.5 mV per pair,
       because the kit draws the threshold of each device on its own. The
       slice then spreads by 56 to 58 mV, 2 mV from the 60 mV limit.
     - serious
     - Devices of about 0.04 um2 (0.30 by 0.13 um) for 28 mV per pair, with
       mobility, width and length mismatch in the budget. They are now
       0.6 by 0.13 um for the tail's sake (L1), and the slice spreads by
       32 to 43 mV.
     - Row ``slice_sigma`` at every corner (slice bench, 64 samples).
   * - R2
     - At ss, 1.08 V and 0 C the input pair needs about 0.64 V of gate-source
       voltage at 3 uA with its gates at 0.69 V, which leaves the tail in
       triode.
     - serious
     - The tails work in triode on purpose. Their gate comes from a replica
       of the slice stack whose input devices sit on the ladder midpoint, so
       the tail current follows the bias share at any common mode (see L1).
     - Rows ``preamp_current_cm``, ``preamp_gain_cm`` and
       ``preamp_ratio_cm`` at every corner, and ``slice_sigma`` and
       ``macro_resolved`` at ss_cold.
   * - R3
     - A NAND SR latch behind the double-tail comparator is forced to
       Q = Qb = 1 in every reset phase, just before the counter samples.
     - serious
     - NOR SR latch, which holds while both comparator outputs rest low.
     - Rows ``macro_resolved`` and ``tone_amplitude``; the macro_dc post
       script reads the decision lines at the counter's sampling edge.
   * - R4
     - DC levels of +-80 mV span only +-1.6 sigma where sigma is 50 mV.
     - serious
     - Eight levels over +-120 mV, twice the 60 mV limit of sigma.
     - Rows ``macro_monotonic`` and ``macro_resolved``.
   * - R5
     - The run times of the plan add up to about 450 core-minutes, not the
       30 minutes claimed.
     - serious
     - One typical macro_dc run was timed before the other benches were
       built, every bench sets its time-out, transients keep to the
       specified cycle counts and save only measured nodes.
     - CPU time table in the README.
   * - R6
     - With CLKD 2.6 ns after sampling, setup, line and regeneration at
       ss_hot need 0.5 to 0.8 ns against 0.6 ns available.
     - serious
     - CLKD rises 0.8 +- 0.3 ns after the falling edge of CLK. The clock duty
       cycle is specified as 50 +- 5 %.
     - Figure ``setup_margin_ns`` of macro_dc at every corner, row
       ``macro_resolved``.
   * - C1
     - A comparator that has not regenerated when CLK falls is reset to the
       hold state of the NOR latch, which keeps the previous full-level
       decision. The latch output is then never between 10 and 90 % and the
       slice counts as resolved.
     - serious
     - macro_dc saves both comparator outputs of every slice. A slice-cycle
       is unresolved unless one output is above 90 % and the other below
       10 % of VDD just before the comparator's clock falls.
     - Row ``macro_resolved`` through the macro_dc post script, and its test
       case of a comparator that fails to decide.
   * - C2
     - COUNT changes on the internal CLKD, so a user who captures it on the
       rising edge of CLK has 0.55 ns left for the counter at ss_hot.
     - serious
     - CLKD is a port of the macro. COUNT is captured on the rising edge of
       CLKD and changes after it. The counter's flow constrains COUNT with
       output delays of 1.5 ns (maximum) and -0.1 ns (minimum) from CLKD,
       and D with input delays of 3.61 and 1.6 ns from the arrival measured
       at the counter.
     - Rows ``counter_setup``, ``counter_hold`` and ``counter_route``
       (counter_flow bench, slow and fast Liberty corners with a 5 %
       derate), and the port table of the README.
   * - C3
     - A trim that reads sigma 25 % low also lowers the model's test tone to
       1.5 sigma, which hides a third-harmonic reduction of 5.2 dB at 2 sigma.
     - serious
     - The model's tone is twice the known sigma from which the threshold
       sets are drawn, at both codes. The trim's estimate only picks the
       split code.
     - Rows ``sfdr`` and ``hd3_reduction`` (model bench, two seeds at every
       corner). ``bench/model.tcl`` sets the tone from the drawn sigma and
       uses the trim's result only as the code, and the trim's own tests
       cover sets of known sigma at both ends of the range.
   * - L1
     - At ss, 1.08 V and 0 C with all four gates at 0.69 V the preamplifier
       tail works in triode (headroom -48 to -5 mV over 64 samples), so the
       pair currents, gains and split scaling move with the common mode.
     - serious
     - Replica tail bias in ``nik_bias``: 32 input devices on the ladder
       midpoint over 16 tails, 16 slices' area at the slice's current
       density, with its drain joined to the tail line by the level above.
       The loop has its own stability and start-up benches.
     - Rows ``preamp_current_cm``, ``preamp_gain_cm``, ``preamp_ratio_cm``
       (preamp bench, 8 samples at every corner), ``bias_phase_margin``,
       ``bias_loop_gain`` (bias_loop bench), ``bias_start_ibias``,
       ``bias_start_supply`` and ``bias_start_final`` (bias_start bench),
       each at every corner. Planted fault ``bias_half_replica``.
       Raising the tail current to 7 uA left the common source at 26 mV at
       ss_cold and broke ``preamp_ratio_cm`` there, so the input and
       reference pairs and the replica's input devices are now 0.6 by
       0.13 um (see the note on the gain ratio at ss_cold).
   * - L2
     - A scratch AC deck gave 299 MHz of preamplifier bandwidth at ss_cold
       against the 300 MHz budget, and no project bench measured it.
     - moderate
     - The preamp bench prints the gain, the -3 dB bandwidth loaded by the
       comparator in reset and in evaluation, and the pair currents over
       the common mode. With the drawn tile's 6 fF of wiring on each output
       the loads were halved and the current raised 2.3 times.
     - Rows ``preamp_bandwidth`` and ``preamp_gain`` at every corner.
   * - L5
     - The noise bench loaded the input and reference lines with stand-in
       capacitors, which a drawn tile would not follow.
     - moderate
     - The noise deck loads the lines with the 16 tiles themselves, held in
       their reset phase. With the layout key set they are the extracted
       tile.
     - Row ``common_noise`` at every corner.
   * - L6
     - The tile's LVS would compare against schematics that hold wire-load
       capacitors.
     - moderate
     - The estimates left ``nik_tile``, ``nik_preamp``, ``nik_comparator``
       and ``nik_clkdrv``. The slice and preamp benches, which simulate the
       slice as schematic, carry the capacitance that the extraction finds on
       each of slice 0's nets as bench loads, which ``make slice-loads``
       writes from the extraction with ``bench/slice_loads.tcl``.
     - LVS of ``signoff/nikspread_tile.toml``.
   * - M3
     - The extracted tile is flat and names the comparator outputs
       ``xc0_outp``, so probes of ``xc0.outp`` find no column.
     - serious
     - The macro decks save the extracted names, and the measurement script
       accepts either spelling.
     - Rows ``macro_monotonic``, ``macro_resolved``, ``tone_amplitude`` and
       ``tone_residual`` with the layout key, and the test case
       ``dc_extracted_names``.
   * - M4
     - A replica of slice-sized devices would move every tail of the die by
       about 17 % with its own mismatch, and a threshold deck that leaves out
       blocks of the macro would draw other mismatch for them.
     - serious
     - The replica has 16 times the slice stack's area at the same current
       density. The macro keeps its block order (array, input network,
       ladder, bias, clock), which the threshold deck repeats.
     - Device sizes in ``analog/nik_bias.spice``. ``bench/nik_thresholds.sp``
       keeps the macro's block order, and macro_dc lists each slice whose
       decision differs between model and transistors.
   * - L3
     - Eight model runs that each repeat the macro deck would add about
       200 core-minutes, and a fault aimed at the model another 200.
     - serious
     - The agreement is a figure of ``macro_dc``, which runs the macro deck,
       the threshold deck at code 8 and the model at one seed. The model
       bench runs the threshold deck at code zero, the ladder, one slice, the
       noise deck and the model, and the fault ``ladder_vrn_on_vrp_tree`` is
       aimed at it.
     - CPU-time table of the README: a macro_dc run takes 25 to 29 minutes with its
       threshold search, a model run 6.3 to 8.4 minutes.
   * - L4
     - A threshold deck of 64 separate slices draws other devices' mismatch
       than the macro once the tile is extracted.
     - serious
     - ``bench/nik_thresholds.sp`` holds the 16 tiles that signoff supplies,
       in the order of ``nik_array``, each with its own input through 50 ohm,
       then the other blocks in the macro's order. It reads only the tiles'
       ports.
     - Row ``model_agreement`` and the list of differing slices that
       macro_dc prints. At ss_cold no slice decides differently at any level at
       either seed, so both decks draw the same mismatch.
   * - L7
     - The macro deck runs at reltol=1e-3, and a few millivolts of threshold
       shift from the looser tolerance would bias its counts against
       thresholds found at 1e-4.
     - moderate
     - The threshold deck runs at the macro deck's tolerance, and the
       agreement compares the two directly. At reltol=1e-3 the time step
       that the default trtol of 7 allows moved the thresholds at ff_cold by
       9.4 mV rms from a search at reltol=1e-5, and the agreement missed
       there (2.2 and 3.0 counts). Both decks now run with trtol=1, which
       brings the thresholds within 0.8 mV rms of that search at little
       cost to the macro deck. The threshold deck also holds each SR latch
       low in its operating point, which otherwise sits at the latch's
       metastable point and put the thresholds 2.6 mV on average below the
       running macro's (notes on the model agreement at ff_cold and on the
       threshold deck's latch state).
     - Row ``model_agreement`` at every corner.
   * - M1
     - Code-8 decisions compared with code-zero thresholds plus a modelled
       split would miss 2 counts in about a third of the runs.
     - serious
     - macro_dc searches the thresholds at split code 8, to 1 mV, and the
       model places each slice at its threshold found there. The model
       bench keeps the code-zero search for sigma and the spectrum.
     - Row ``model_agreement`` (macro_dc, two seeds at every corner).
   * - M2
     - The threshold deck's cost was taken from the slice: 40 steps of the
       whole array cost 9 to 11 minutes.
     - serious
     - Every reading of a step narrows all four slices of its tile, and a
       step's level is chosen to split the most open intervals. The search
       ends at 1 mV in macro_dc and at 6 mV in the model bench (3 mV until the
       review of the signed-off macro, N1). One deck was
       timed at tt before anything was built on it, and the operating point
       of each step goes straight to gmin stepping.
     - Test cases ``thresholds_*`` (search on known thresholds, in at most
       32 steps at 1 mV), the note on the threshold deck's time, and the
       CPU-time table of the README (28 to 29 steps and 4.5 to 6.7 minutes at
       1 mV, 22 to 24 steps and 4.2 to 5.7 minutes at 3 mV).
   * - M5
     - Taken relative to the fundamental, the median third-harmonic
       reduction of 20 ideal sets falls under 6 dB in about 8 % of seed
       groups.
     - serious
     - The reduction is the third harmonic's level in counts at code zero
       less its level at the trimmed code, with the same tone at both.
     - Row ``hd3_reduction`` (model bench), and the spectrum's test cases
       ``spectrum_*``.
   * - S1
     - CI sits within 10 minutes of its limit: the clean-clone run of a89e7ef
       took 110 minutes on 8 cores against the 120-minute limit.
     - serious
     - macro_dc runs its threshold search beside its macro deck; the model
       bench searches to 6 mV; the threshold deck holds its latches through a
       switched conductance instead of ``.ic``; the slice bench alters its
       inputs without a re-load and sees the ladder as its output resistance
       and decoupling; the tone deck uses KLU; the ladder fault fails the split
       bench; the tests and the tile configuration run beside the macro
       configuration (N1, N2).
     - The clean-clone CI run of 95e7244: 42.1 minutes on 8 cores, rows 40.3,
       faults 1.8, tests 1.9 beside; the tile configuration took 5.1 minutes
       beside the rows against its 2-minute budget. With every block drawn
       and extracted, the run of 8e0b577 took 53.6 minutes, its rows 50.4
       against the 45-minute budget. The architecture now budgets the block
       configurations inside the whole run and the rows at 65 minutes (P3),
       and the run of 0aa7b9c took 49.5 minutes, its rows 44.5. With the 128-slice version the run of 86e9f3f took 60.6 minutes, its rows 55.9. The README's
       CPU section tabulates it.
   * - S2
     - The bias loop's stability and start-up rows were the project's own, so
       a change to the project's configuration could drop them.
     - serious
     - The lock now holds ``bias_phase_margin``, ``bias_start_ibias``,
       ``bias_start_supply`` and ``bias_start_final``; the project's copies
       left ``signoff/nikspread.toml`` in the commit that copied the lock
       (N5). ``bias_loop_gain`` stays the project's.
     - ``signoff lock`` (LOCK PASS in every ``signoff run``) and the four rows
       at every corner in the clean-clone CI run of the README's results.
   * - S3
     - The input network's coupling capacitors are single cap_cmim devices of
       182.6 um, larger than the kit's 30 um Magic unit, and the macro's MIM
       is about 299,000 um2, 1.7 times the kit's recommendation for a chip.
     - serious
     - Every cap_cmim is a unit of at most 30 by 30 um, written as repeated
       instances: 72 units a side couple the input (97.6 pF), two hold the
       centre tap and three each reference line. The macro's MIM is
       149,251 um2.
     - ``signoff/nikspread_input.toml`` (DRC, LVS of 148 devices, rows
       ``input_noise`` and ``input_corner``: 14.1 to 18.8 MHz from the
       extracted network, the highest at ff_cold); the note on the coupling
       units; ``signoff/nikspread_ladder.toml`` (DRC, LVS, ``ladder_noise``)
       for the ladder's six units; every row of ``signoff/nikspread.toml``
       with the input network, ladder, bias and clock extracted, in the
       clean-clone CI run of 8e0b577 (SIGNOFF PASS in all six
       configurations).
   * - S4
     - The trim on ten threshold sets of known sigma that the project had not
       seen set the nearest code in 7 of 10 and was one code off in 3.
     - not a fault
     - No change: the one-code differences lie where sigma sits within about
       1 mV of a rounding boundary, where both codes are equally good.
     - The trim's test cases ``trim_*`` and rows ``sfdr`` and
       ``hd3_reduction``.
   * - S5
     - The datasheet gives no high-pass corner of the input, no size of any
       block and no gain of the count or its spread from die to die.
     - moderate
     - The README and the datasheet list each drawn block with its size and
       MIM area and the macro's MIM in all, and say which blocks each row
       extracts. The datasheet gives the input's high-pass corner at every
       corner from the input configuration's AC run of the extracted network,
       the ladder's split at every code against k x 5 mV from the model
       bench's operating points of the extracted ladder (1 % short at every
       code, from the 10 ohm reference source resistance of the bench), and
       the count's gain at the trimmed code over the 20 drawn sets at every
       corner and seed (medians 0.36 to 0.55 counts/mV, about 30 % spread
       over the sets).
     - Row ``input_corner`` of ``signoff/nikspread_input.toml``, the model
       bench's printed split and gain figures (``delta_mv_*``,
       ``count_gain_*``) and the test cases ``sets_gain_known``,
       ``sets_count_gain*`` and ``sets_summary_gain``, all in the clean-clone
       CI run of 8e0b577.
   * - N1
     - The first CPU levers could not reach 60 minutes: the fault that moves a
       model figure reran 8 model runs with searches (43 minutes of wall time).
     - serious
     - The ladder fault is aimed at the split bench, which solves the ladder
       at every code and trims 20 sets drawn at 42 mV on the model, about
       a minute a run in the clean-clone CI run of 95e7244, with no
       threshold deck. The slice bench alters its
       inputs without a re-load, reads 2.4 ns after the edge and goes
       straight to gmin stepping, which halves its runs with every threshold
       the same; a bisection in one transient was tried and saved nothing.
       The model bench's search ends at 6 mV (note on the model bench's
       running search).
     - Row ``split_hd3_reduction`` at every corner, the fault
       ``ladder_vrn_on_vrp_tree`` on it (0.00 dB), test cases ``sets_*``, the
       notes on the split bench and on the slice bench, and the CPU table of
       the README.
   * - N2
     - A continuous threshold search would shift the thresholds that the
       agreement uses, by about 1.2 mV on average.
     - serious
     - macro_dc keeps every step from an operating point with the latches
       held low, and now runs its search beside its macro deck, which leaves
       the figures as they were. The model bench's running search was tried:
       with the latches cleared each cycle it still spread the thresholds by
       about 2 % and put sigma 0.67 mV high at tt, seed 1, and saved no time a
       step, so the model bench also keeps a step from the operating point,
       to 6 mV, which moves sigma by +0.07 and -0.09 mV.
     - Row ``model_agreement`` at every corner, test cases ``batch_*``, and
       the notes on macro_dc's search beside its deck and on the model
       bench's running search.
   * - N3
     - The same as S3, found independently.
     - serious
     - See S3.
     - See S3.
   * - N4
     - A second trim that chooses the code from the measured transfer gains
       about 1 dB of median SFDR but spreads the count's gain from die to die
       by 24.5 % instead of 16.8 %.
     - not a fault
     - No change: the specified trim stays the only one. The datasheet gives
       the count's gain and its spread at the specified trim (S5), taken as
       the slope over +-sigma/2, which is not the measure of this finding.
     - The trim's test cases ``trim_*``.
   * - N5
     - Copying the new lock breaks the configuration: the four locked bias
       rows have the names of rows in the project's configuration.
     - serious
     - The project's copies were removed in the commit that copied the lock.
     - ``signoff run signoff/nikspread.toml`` reads its configuration and
       ends SIGNOFF PASS in the clean-clone CI run of the README's results.
   * - P1
     - A low-pass decimator would discard the band that the macro watches. A
       third-order CIC at R = 16 has its -3 dB point near 3.3 MHz, below the
       input's high-pass corner of 14 to 19 MHz, so for R of 4 and more no
       frequency passes both filters within 3 dB.
     - serious
     - The filter decimates the count's statistics: per window of R = 2^DEC
       counts the sum of the count and of its square, its minimum and its
       maximum. The model checks the window's rms against the noise's own.
     - ``rtl/nik_decimator.sv`` keeps SUM, SQUARES, MIN and MAX, checked by
       rows ``decimator_bench`` and ``decimator_reset``. The model bench
       prints the window's rms error against the noise's own,
       ``window_error128_median_pct`` and ``window_error128_worst_pct``, at
       every corner and seed.
   * - P2
     - With the 128's rows mirrored about a central channel, one counter on
       one edge would give the far row's D lines several hundred um, against
       a setup margin of 1.02 ns measured with 300 um, and two counters at
       1,500 cells each exceed the 2,500 cells planned.
     - serious
     - The routed counter strip twice, one on each outer edge, and the
       decimator routed as its own block with input delays from the
       counters' output timing.
     - ``nikspread128_digital`` holds two ``nik_counter`` instances, and
       ``flow/decimator_flow.tcl`` routes the decimator alone with input
       delays of 3.8 ns, the counters' 1.5 ns output budget and 0.3 ns of
       wiring: rows ``decimator_setup``, ``decimator_hold``,
       ``decimator_route`` and ``decimator_cells`` (at most 1,500).
   * - P3
     - The new runs do not fit 70 minutes: the 128 row, the assembled core's
       row, the 128 model figures, the decimator's flow and the macro's DRC
       and LVS add 75 to 100 core-minutes to a run that keeps 8 cores 96 %
       busy.
     - serious
     - The build 3 minutes, the rows 65, the whole run 75 (aim 65), the core
       row at two counted cycles a level, and one 128 deck timed before
       anything is built around it.
     - The core row ``core_resolved`` counts two cycles a level, 28
       core-minutes at four corners and two seeds. ``core128_levels`` was
       timed at tt before anything was built around it (7.2 minutes a run,
       note "Time of the 128-slice core deck"). The clean-clone CI run of
       86e9f3f, with the 128-slice version, took 60.6 minutes on 8 cores, its
       build 2.4 and its rows 55.9, which the CPU table of the README gives
       phase by phase.
   * - P4
     - A 24 dB row for 128 slices could miss with no remedy: the ideal
       median is 25.1 dB and the spread between seed groups about 1.3 dB.
     - moderate
     - The row holds the specification's 18 dB, and 24 dB is printed as a
       stretch figure, as for 64 slices.
     - Rows ``sfdr128`` (18 dB) and ``sfdr128_stretch`` (24 dB, stretch) at
       every corner and seed of the model bench.
   * - P5
     - An RST_N release near a CLKD edge frees two counters and the
       decimator one cycle apart, and the decimator then takes in one valid
       count and one pipeline zero. Icarus cannot show it.
     - serious
     - Both counters take their reset from the decimator's synchroniser, so
       all three release in the same cycle.
     - ``decimator_bench`` releases RST_N in mid-cycle and 50 ps either side
       of a CLKD edge, and fails a first window that holds a pipeline zero.
       Its test cases catch a decimator released one edge early and a
       counter released one edge late.
   * - P6
     - The tail line and the trunk are inner nets of nik_core, so generated
       loads would sit in its LVS schematic, and a flat extraction's net
       capacitance includes the wiring that the extracted blocks already
       carry, which would count TP, TN and the trunk twice.
     - serious
     - VRP, VRN, the tail line and the trunk are labelled ports of nik_core,
       ``analog/nik_core.spice`` holds no load, and the co-simulated wrapper
       takes only the top-level share of each net from ``make core-loads``.
     - LVS of nik_core and nikspread in the macro configuration, the test
       cases ``core_loads_*``, and the note on the core's loads.
   * - P7
     - The counter's input delay for D was 3.61 ns, from a setup margin of
       1.39 ns measured on an early macro, while the signed-off macro
       measured 1.02 ns, so the flow timed D 0.37 ns early.
     - serious
     - The input delay comes from the worst arrival on the extracted core at
       ss_hot, and never earlier than 4.0 ns, the 1 ns budget.
     - ``core_levels`` at ss_hot prints a setup margin of 1.155 ns (seed 1)
       and 1.326 ns (seed 2), which would give 3.85 ns, so the counter's
       constraints keep D's input delay at 4.0 ns. Row ``counter_setup``
       (0.108 ns at the slow corner) times the counter with it.
   * - P8
     - 700 um of Metal3 at minimum width is 310 to 360 ohm, which on TP and
       TN adds about 80 uV rms of common noise at 100 C, and an RC of 22 to
       25 ps on the trunk. A capacitance extraction shows neither.
     - moderate
     - TP, TN, VRP, VRN, the tail line and the trunk are drawn at least 1 um
       wide, and each long line's resistance is estimated from its drawn
       length and width beside its extracted capacitance.
     - ``layout/nik_core.tcl`` (TP and TN 2 um, VRP, VRN and the tail line
       1.5 um, the trunk 1.2 um on Metal5) and the resistances that
       ``make core-loads`` writes (6.3 ohm on TP and TN, 13 ohm on the
       trunk).
   * - P9
     - Without mismatch every slice of a group sits on the same threshold,
       39.65 mV at code 8 at tt, so the +-40 mV levels would test 32 slices
       at almost zero overdrive at once.
     - serious
     - The core's row runs at two fixed seeds.
     - Row ``core_resolved`` at every corner, two seeds.
   * - P10
     - A consumer on a 12.5 MHz clock misses a one-cycle OUT_VALID 15 times
       in 16, and the bias's line carries the tail gates of 256 tails in the
       128-slice version.
     - serious
     - The decimator's outputs hold for the whole window and OUT_TOGGLE
       flips at each update. The bias's loop is rerun with 128 slices on its
       line.
     - ``decimator_bench`` checks that SUM, SQUARES, MIN and MAX hold
       between updates and that OUT_TOGGLE flips at each one. Rows
       ``bias128_phase_margin`` and ``bias128_start_*`` load the bias's line
       with 128 preamplifiers.
   * - D1
     - The datasheet called the second count after power-up valid, while
       the tail bias and reference lines still settle, and left the trim's
       levels undefined; 50 ohm sources halve them.
     - serious
     - Datasheet, sections "Ports" and "Trim".
     - None; text only.
