Design review
=============

The plan was reviewed before design work by reviewers who had not written it. They worked concrete cases through it by hand and with small numeric models, and reported only faults they could show. Each fault below was fixed in the plan, and the table gives the run or row that now covers it. A second reading of the plan found the last case. Figures in this first table are from the schematic.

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
     - Row phase_margin. The comparison with a probe in the normal-mode loop is in the design notes. With the dummy sized to the input device's load the bench reads within 0.6 degrees below the probe.
   * - 8
     - 180 dc runs from a full power-up, and faults judged on output_error, take CI to 32 to 61 minutes.
     - serious
     - dc from a 3 us transient at initial conditions, and faults aimed at short rows.
     - CI wall time, in the README.
   * - 9
     - A 1 MHz crossover gives exactly 40 dB at 10 kHz at ss_cold, and the passive spread moves the crossover by 1.5 to 2 times.
     - minor
     - Crossover of 2 MHz or more at ss_cold, 4 MHz or less at ff_hot.
     - Rows phase_margin and psrr_10k. With six Cc units the crossover at 5 mA is 1.30 MHz at ss_cold and 1.99 MHz at ff_hot on the extracted core, so the 2 MHz target at ss_cold is missed, while rejection at 10 kHz is 44.5 dB there because the first stage's gain was raised instead (finding 15).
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

Review of the first circuit and of the layout plan
--------------------------------------------------

The first circuit was then read as netlists and waveforms and run at crossings beyond the three CI corners, and the plan's sections on the core layout, the model and the controller's verification were read against the kit's Magic and netgen set-up. The cases below came out of that reading. Figures marked extracted come from ``signoff run signoff/gruldo.toml`` on the extracted core, the others from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - With ff transistors, resistors and capacitors high, 1.62 V and 100 C, the undershoot was 152.8 mV, and 148.3 mV at ff_hot.
     - serious
     - Cc of six 18.5 um units (4.2 pF) and upper mirror halves of W=60, L=4, which carry more of Cc's current to the gate during a step.
     - The corner ff_low_supply of ``signoff/gruldo.toml``, at which every row runs. Undershoot 122.4 mV there (extracted).
   * - 14
     - At ff_hot the offset-mode reading was 11.6 mV off the normal-mode offset. With ``vout`` at 0.6 V the pass device leaks, its gate sat 0.18 V under ``vin``, and the output-side fold source left saturation.
     - serious
     - An nfet (W=2, L=1) from ``vout`` to ``vss``, gated by ``offset_en``, sinks about 0.2 mA in offset mode and holds the gate near its normal level.
     - The project's row offset_mode_corners at every corner, the mode entered by key (bench offset_key), 0.37 mV at worst (extracted). The locked row offset_mode keeps its 30 samples at tt, each read from two operating points of one sample (bench offset).
   * - 15
     - Margins too thin for extraction: 40.25 dB of rejection at ff, 1.62 V, -20 C, 40.5 dB at ss_cold, and 47.8 degrees at ff_hot and 50 uA.
     - serious
     - A 14-unit tail and the wider upper halves raise the first stage's gain, and the larger Cc lowers the crossover. The design targets and their figures are in the design notes.
     - Rows psrr_10k, phase_margin, undershoot and output_error on the extracted core. The output error at ss_cold is 21.7 mV on the extracted core (21.2 mV on the schematic) against a 20 mV target, after three recorded attempts.
   * - 16
     - Cc of W=L=37 can't be drawn, because the kit's Magic device stops at 30 um a side.
     - serious
     - Cc as repeated W=L=18.5 units in the schematic and the layout (now six).
     - The core's LVS in ``signoff run signoff/core.toml``. The extracted Cc reads 4.37 pF against 4.19 pF drawn, in a 100 kHz AC run of the extracted netlist.
   * - 17
     - A ``gate`` net run along one long row of bias units would carry 25 to 35 fF against 15 fF estimated.
     - serious
     - The fold sources form their own common-centroid group beside the upper mirror half, drawn as finger pairs around a shared drain.
     - Extracted ``gate`` 20 fF. Undershoot at ff_hot 114.4 mV extracted against 114.8 mV on the schematic.
   * - 18
     - A layout fault aimed at a bench that probes or sets an inner net voids its runs.
     - serious
     - ``g1``, ``nres`` and ``pordly`` are nets of the core's top level, labelled on metal. The layout fault is aimed at LVS.
     - Fault cc_plates_swapped in ``signoff/core.toml``, caught by LVS.
   * - 19
     - A small-signal model misses the undershoot by 22 to 30%.
     - serious
     - A large-signal pass device and a limited amplifier output in the model. The upper mirror device's transconductance also follows its current, which the linear model had read 28% high without.
     - Row model_agreement on the bench ``model`` at every corner, and its printed gate swing within 1.3% of the transistors' (1.0% at tt).
   * - 20
     - A reset test that starts ``por_n`` low sees no edge of the asynchronous reset.
     - serious
     - ``por_n`` starts at X and falls at 1 ns, and the check is made at a fixed time with ``tck`` idle, on the RTL and on the synthesised netlist.
     - Row controller_reset on the bench ``ctrl_reset``.
   * - 21
     - Resistor segments drawn longer pass LVS but move the bias by about 8%.
     - minor
     - One drawn res_high_po device for each schematic segment, with a dummy at each end of the array.
     - The core's LVS and the row core_bias_startup on the extracted core.
   * - 22
     - A signed model error in mV would pass a lone maximum while negative.
     - minor
     - The error is printed as a magnitude in percent, and each undershoot under its own name.
     - Row model_agreement (``model.undershoot_error``), with ``model.undershoot`` and ``model.undershoot_transistors`` beside it.
   * - 23
     - Schematic runs that lose the wire estimates read about 2 mV optimistic on undershoot.
     - minor
     - The LVS schematic of the core leaves the estimates out. The whole regulator's schematic view keeps them.
     - ``build/lvs/gruldo_core.spice`` against ``build/core/gruldo_core.spice``, both made by ``mk/layout.mk``.
   * - 24
     - The loop bench read about 10 degrees below a probe in the normal-mode loop.
     - minor
     - The probe's current ratio had the wrong sign (about 4.5 degrees), and the tap dummy loaded the tap three times as much as the input device (about 4.5 degrees). The probe was corrected and the dummy is now W=10.
     - Row phase_margin. The comparison is in the design notes.
   * - 25
     - On a 1 ms ramp ``por_n`` rose before the core settled, and no run showed recovery from a supply dip.
     - minor
     - One run of each. The power-good comparator now steers a small current for its own hysteresis, so its trips sit inside 1.00 and 1.14 V.
     - ``make supply-ramp`` and ``make supply-dip``, in the design notes. ``pg`` is never high with ``vout`` under 1.00 V.
   * - 26
     - No run steps the tester through the three modes at transistor level.
     - minor
     - One bench of the whole regulator steps offset, loop gain and leakage by key and back to normal.
     - The eight sequence rows on the bench ``mode_sequence``, at tt on the extracted core.
   * - 27
     - The input pair is pfet_01v8_lvt, not pfet_01v8. A plain pfet_01v8 needs 1.16 V from source to gate at ss, -20 C, 6 uA, so the tail would sit above a 1.62 V supply.
     - minor
     - Kept, and stated in the README.
     - README, Departures from the specification.
   * - 28
     - CI time grows by the flow, three faults, the model, the core configuration and the mode bench.
     - minor
     - Faults aimed at short rows and LVS, one model command per corner (about 15 s each), and the flow once (about 80 s).
     - CI's wall time, in the README.

Review of the drawn core and of the plan for the whole macro and the trimmed reference
--------------------------------------------------------------------------------------

Once the specification was met, the drawn core's layout and extraction were read as a designer reads them, with a few single-thread runs of the extracted core, and the plan's sections on the whole analog macro and the trimmed reference were read with single-device runs of the kit and hand estimates. Figures marked extracted come from the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - Extraction drops the diffusion-stress parameters ``sa`` and ``sb``. The output-side fold source was drawn partly as shared-drain finger pairs and the input-side one as single fingers, so with each device given its drawn ``sa`` and ``sb`` the whole regulator read 1.2150 / 1.2138 V at 50 uA / 5 mA against 1.1980 / 1.1967 V, a 17 mV shift that no extracted run saw.
     - serious
     - Both fold sources redrawn as one finger style, every drain on the same side, interleaved ABBA about one centroid with end dummies. The tail and bias mirror units are one unit drawn alike.
     - Rows stress_shift_50u and stress_shift_5m (bench ``stress``, each device given its drawn ``sa`` and ``sb`` from the GDS), at most 1 mV at tt: 0.07 / 0.06 mV on the redrawn core. The method is in the design notes.
   * - 30
     - The core's layout script assigned nets to bands, sized the bands and built a trunk channel by itself. Its results showed: 11 fF from ``s2`` to ``pordly``, 14 fF between ``s1`` and ``s2``, the tail beside ``vgn``.
     - serious
     - The script rewritten with each net's buses, tracks and risers chosen by hand, the tail units under the pair's well and the bias mirror units symmetric about the tail's centre.
     - ``layout/gruldo_core.tcl`` and ``signoff run signoff/core.toml``. Extracted couplings: 3.5 fF between ``s1`` and ``s2``, none from ``s2`` to ``pordly``, ``gate`` 33 fF (20 fF before), in the design notes.
   * - 31
     - Listing ``gruldo_analog`` in place of its leaves stops the model bench, moves the nets that benches set or read under a level that signoff does not rename, and leaves the wiring between the leaves unchecked.
     - serious
     - The leaves stay listed for the model bench. ``g1``, ``nres`` and ``pordly`` are ports of ``gruldo_core`` and ``gruldo_analog``. Every bench that sets ``pordly`` stops unless it starts under 50 mV. ``gruldo_analog`` has its own configuration of kind analog.
     - ``signoff run signoff/analog.toml`` (DRC, LVS, row analog_startup), and every bench of ``signoff run signoff/gruldo.toml`` on the extracted macro.
   * - 32
     - The trimmed reference's untrimmed spread is about 30 mV at ``vref`` (3 sigma) with a 1:8 pnp ratio, past a range of 24 mV.
     - serious
     - A 1:24 ratio, an amplifier pair of at least 200 um2 a device, 6 bits of 1.5 mV, and a search that fails on an end code.
     - The trim search's rows in ``signoff run signoff/gruldo.toml`` at the three locked corners, 30 samples each: untrimmed ``vout`` within 1.162 to 1.244 V (3 sigma), codes 24 to 43 chosen, no end code (row trim_code_in_range). The untrimmed spread is wider than the 30 mV of the budget and still far inside the range.
   * - 33
     - With the ``vref`` pin left open the macro cannot start, and the trim command that would select the internal reference needs ``pg``.
     - serious
     - A strap pin ``ref_int`` chooses the reference at reset, the comparator uses the chosen one, and the command is taken whatever ``pg`` is while the strap is high.
     - Row startup_ref with the ``vref`` pin open and ``ref_int`` high, and row startup_ref_pg_gated, which found that ``pg`` rose on the unready reference. The controller now gates ``pg`` with the reference's ready signal. The controller's testbench covers the strap, the command with ``pg`` low, and the gating.
   * - 34
     - A trim search by key costs about 80 s a trial, 79 to 127 minutes for 30 samples at three corners.
     - serious
     - In CI the code comes from a bench source, two points and a check at three corners. The search by key runs once at tt and as a make target.
     - The bench trim in CI sets the code from a bench source, reads codes 32 and 48 and checks the chosen one, 4.2 minutes for 90 samples on 8 cores. The bench trim_key loads a code by key at tt. The full search by key is not built yet and stands in ``signoff/pending``.
   * - 35
     - After one trim at 27 C the reference drifts by 7 to 11 mV at ``vout`` over temperature, against an aim of 8 mV.
     - serious
     - The zero temperature coefficient near 45 C, cascoded or replica-biased mirrors, and an aim of 12 mV.
     - Rows trimmed_cold_50u, trimmed_cold_5m, trimmed_hot_50u and trimmed_hot_5m, 30 samples at the three locked corners: 8.7 mV at worst against the 12 mV aim. The zero temperature coefficient sits near 45 C, and the reference drifts 1.4 mV at ``vint`` from -20 to 100 C (schematic).
   * - 36
     - The ladder's 0.69 by 5.75 um units give 7.5 mV at ``vout`` (3 sigma) for the 20:20 ratio, against 2 mV in the budget.
     - minor
     - Units of twice the width and length. The kit draws and simulates 1.41 um, so the units are res_high_po_1p41 of L=12.835, at the old unit's resistance.
     - Row ladder_setpoint in ``signoff run signoff/ladder.toml`` (30 samples, 3.3 mV from the kit's coefficients), and row output_error.
   * - 37
     - The pnp's ``mult`` enters only its mismatch terms, so a ratio written with ``mult`` gives no PTAT voltage.
     - minor
     - Repeated instances, drawn and netlisted one by one.
     - ``xschem/gruldo_ref.sch`` writes the 24 pnps as one vectored instance, netlisted one by one, and the trim steps of 3.1 to 3.3 mV a code (rows trim_step_min and trim_step_max) carry the PTAT voltage that a ``mult`` ratio would lose.
   * - 38
     - The reference's 3.2 MOhm of res_high_po, about 13,000 um2, stood in no area table.
     - minor
     - Area lines for the reference in the plan.
     - The reference's drawn area, once it is drawn whole. It is drawn in part, 234 by 84 um with the pnp and resistor arrays placed, and its LVS stands in ``signoff/pending``.
   * - 39
     - Smaller points in the drawn core: the tail units 80 um from the pair, ``pordly`` beside ``s2``, the ``gate`` and ``vref`` labels inside the cell, the offset-mode sink's 0.2 mA through one via1 cut, the bias mirror units off the tail's centre.
     - minor
     - Part of the redrawn core. Every via1 on ``vout`` has two cuts, and ``gate`` and ``vref`` leave by the east and west edges.
     - ``layout/gruldo_core.tcl``, ``signoff run signoff/core.toml``.
   * - 40
     - After a power-down of 20 us to 2 ms, ``pg`` rose with ``vout`` under 1.00 V and the reset could miss.
     - serious
     - A power-up pulse from ``vin`` re-arms the reset.
     - Rows cycle_pg_gated, cycle_reset and cycle_ready at four corners.
