Design review
=============

The plan of the Nikspread macro was reviewed before design work by reviewers who
had only the requirements and the plan. Each finding below was shown with a
concrete failing case. The table gives the fix that was adopted and the test or
run that now covers it. A second reading of the plan added the cases C1 to C3.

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
       mobility, width and length mismatch in the budget.
     - Row ``slice_sigma`` at every corner (slice bench, 64 samples).
   * - R2
     - At ss, 1.08 V and 0 C the input pair needs about 0.64 V of gate-source
       voltage at 3 uA with its gates at 0.69 V, which leaves the tail in
       triode.
     - serious
     - Wide, long tails (4 by 1 um) and 1.5 uA per input device. The slice
       bench prints the tail headroom at every corner. At ss_cold it is still
       negative, so the tail works in triode there. The fix is open and
       listed.
     - Slice bench figure ``tail_headroom_mv`` at ss_cold (unmet), rows
       ``slice_sigma`` and ``macro_resolved`` at ss_cold.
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
       CLKD and changes after it. Its output delay from CLKD is to be
       constrained in the counter's flow.
     - Port table of the README. The output constraint waits for the
       counter flow, which is listed as open.
   * - C3
     - A trim that reads sigma 25 % low also lowers the model's test tone to
       1.5 sigma, which hides a third-harmonic reduction of 5.2 dB at 2 sigma.
     - serious
     - The model's tone is twice the known sigma from which the threshold
       sets are drawn, at both codes. The trim's estimate only picks the
       split code.
     - Rows ``sfdr`` and ``hd3_reduction``, once the model is built. The
       model is listed as open.
