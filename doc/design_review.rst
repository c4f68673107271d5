Design review
=============

The plan was reviewed before design work by reviewers who had not written it. They worked concrete cases through it by hand and with small numeric models, and reported only faults they could show. Each fault below was fixed in the plan, and the table gives the run or row that now covers it. A second reading of the plan found the last case. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Current injected at a split node weights the lower mirror halves and the fold sources by their gm over the pair's. With 25 um2 devices the offset alone reaches 16 to 18 mV at ``vout`` (3 sigma), and the total 24 to 28 mV.
     - serious
     - Pair of 60 um2 each, mirror halves and fold sources of 100 um2 or more in strong inversion.
     - Row output_error, 30 samples at every corner, both loads. Worst 1.180 V (ss_cold, 5 mA).
   * - 2
     - Thirty samples can read sigma 1.28 times high and put the mean 0.37 sigma off, which the error budget left out.
     - serious
     - 3 mV allowance in the budget.
     - Row output_error, as above.
   * - 3
     - With both fold sources plain, their ripple cancels through the mirror and the gate follows ground, which sets rejection at 38 to 39 dB.
     - serious
     - Only the input-side fold source is cascoded.
     - Row psrr_10k at every corner. Worst 40.5 dB at ss_cold, after the pass device was widened (design notes).
   * - 4
     - The pass device sized at ss_cold for a 0.3 V gate drops out at ss, 1.62 V, 100 C, giving 3.3 to 3.9 mA.
     - serious
     - Sized at ss, 1.62 V, 100 C for 5 mA with its gate at 0.5 V, then widened for supply rejection at ss_cold (W=400, L=0.15).
     - ``signoff sim signoff/gruldo.toml dc --corner ss_cold --at temp=100 --samples 0`` at 5 mA: ``vout`` = 1.1955 V.
   * - 5
     - With ``rst_n`` left high, the controller's flip-flops power up at random and most codes select a test mode, so ``vout`` never comes up.
     - serious
     - Power-on reset from the bias, ANDed with ``rst_n`` into every asynchronous reset.
     - Startup bench with ``rst_n`` high from time zero at every corner. Ready by 20.5 us at worst (ss_cold).
   * - 6
     - A legal step takes ``vout`` to 1.026 V, under a 1.08 V falling threshold, so ``pg`` drops.
     - serious
     - Falling threshold 1.00 V, rising 1.14 V.
     - Step bench prints ``pg_high``, held to 1 by the project's row pg_through_steps.
   * - 7
     - In loop-gain mode the tap no longer drives ``g1``, so the tap pole goes missing and the bench reads 4 to 12 degrees high.
     - serious
     - The tap moves onto a dummy copy of ``g1``.
     - Row phase_margin. The comparison with a probe in the normal-mode loop is in the design notes: the bench reads about 10 degrees low at tt.
   * - 8
     - 180 dc runs from a full power-up, and faults judged on output_error, take CI to 32 to 61 minutes.
     - serious
     - dc from a 3 us transient at initial conditions, and faults aimed at short rows.
     - CI wall time, in the README.
   * - 9
     - A 1 MHz crossover gives exactly 40 dB at 10 kHz at ss_cold, and the passive spread moves the crossover by 1.5 to 2 times.
     - minor
     - Crossover of 2 MHz or more at ss_cold, 4 MHz or less at ff_hot.
     - Rows phase_margin and psrr_10k. The crossover at 5 mA is 1.61 MHz at ss_cold and 2.48 MHz at ff_hot, so the ss_cold target is missed while both rows are met.
   * - 10
     - Start-up times were counted from the end of the ramp, while the rows count from its start.
     - minor
     - Both counted from the start of the ramp.
     - Rows bias_startup and regulator_startup, measured by ``scripts/settle.py`` from time zero.
   * - 11
     - At 0.35 um width the ladder ratio has a 3 sigma of 3.8 mV against 2 mV budgeted.
     - minor
     - res_high_po 0.69 um wide.
     - Row output_error.
   * - 12
     - No row ever required ``pg`` to be low, so a ``pg`` tied to ``vin`` would meet every row, and during the supply ramp nothing held the comparator's output low.
     - serious
     - ``pg`` gated by ``por_n`` in transistors. Start-up fails when ``pg`` is high with ``vout`` under 1.00 V, offset mode fails when ``pg`` stays high at 0.6 V, and the step bench fails when ``pg`` drops.
     - The project's rows pg_start_gated, pg_offset_low and pg_through_steps at every corner. The controller's Icarus benches, not built yet, must drive ``pg`` low and check that a key is refused.

Checked and holding in the plan: loop and Cc polarity, the amplifier's highest output against the gate's light-load level, line regulation, offset-mode accuracy against switch resistance and the meter's load, start-up overshoot on a 10 us ramp, the quiescent current at tt, and soft restarts from the leakage and offset modes.
