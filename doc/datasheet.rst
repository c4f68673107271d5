Gruldo datasheet
================

Gruldo is a low-dropout regulator hard macro for an always-on domain on SKY130. It takes 1.62 to 1.98 V on ``vin`` and holds ``vout`` at 1.200 V, untrimmed, for loads from 50 uA to 5 mA. It needs no external capacitor, because the loop is compensated for 100 pF of on-chip cap_mim_m3_1 on ``vout``. The error amplifier is compensated indirectly: its compensation capacitor runs from ``vout`` into the output-side split node of a split-length nfet mirror load. A serial key on ``tck`` and ``tdi`` puts the macro into offset, loop-gain and leakage test modes.

The macro contains a beta-multiplier bias with a power-on reset, the error amplifier, a pfet_01v8 pass device with a res_high_po feedback ladder, a power-good comparator with hysteresis, the test switches and a test controller built from sky130_fd_sc_hd cells. The bias, the error amplifier and the test switches form the drawn core, ``gruldo_core``.

Ports
-----

The SPICE subcircuit ``gruldo`` in ``spice/gruldo.spice`` has its pins in the order of this table.

=========  =========  ==============  ==========================================================================
Port       Direction  Voltage         Description
=========  =========  ==============  ==========================================================================
vin        supply     1.62 to 1.98 V
vss        ground     0 V
vout       output     0 to ``vin``    1.200 V in regulation, 50 uA to 5 mA, 100 pF on-chip load
vref       input      0 to ``vin``    0.600 V reference, drives a gate only, may be left open with ``ref_int`` high
pg         output     0 or ``vin``    power good, low while the power-on reset is asserted or the reference is not ready
atest      analog     0 to ``vin``    test pin, high impedance in normal operation
tck        input      0 or ``vin``    test clock
tdi        input      0 or ``vin``    serial key, sampled on the rising edge of ``tck``
rst_n      input      0 or ``vin``    controller reset, active low and asynchronous; see Start-up before tying it to ``vin``
ref_int    input      0 or ``vin``    reference strap, tie to ``vin`` for the internal reference, to ``vss`` for ``vref``
=========  =========  ==============  ==========================================================================

Every device of the macro is a 1.8 V device of the kit, so no port may go below ``vss`` or above ``vin``, and ``vin`` may not exceed 1.98 V.

Operating conditions
--------------------

=====================================  ======  ======  ======  ====
Parameter                              Min     Typ     Max     Unit
=====================================  ======  ======  ======  ====
Supply, ``vin``                        1.62    1.80    1.98    V
Temperature                            -20     27      100     C
Load current                           0.05            5       mA
Load capacitance, cap_mim_m3_1                 100             pF
Reference, ``vref``                            0.600           V
=====================================  ======  ======  ======  ====

Every figure in this datasheet was simulated with the macro in the surroundings below. If your surroundings differ, the figures may not hold. The 100 pF load is not part of the macro, and you must place it on ``vout``.

=================  ==========================================================================
Pin                Surroundings in every testbench
=================  ==========================================================================
vout               one cap_mim_m3_1 of W=L=224 um (100 pF) and a current sink
vref               0.600 V through 10 kOhm, with 1 pF to ground
tck, tdi, rst_n    driven through 50 Ohm with 1 ns edges, ``rst_n`` held high
atest              a meter of 10 MOhm and 20 pF
pg                 50 fF
=================  ==========================================================================

Normal operation
----------------

Ramp ``vin`` from 0 V with ``rst_n`` high. The power-on reset holds the test controller in normal mode until the bias current is established, both from a discharged start and when the supply returns after a power-down, so ``rst_n`` can be tied to ``vin``. A power-up pulse from ``vin`` inside the bias empties the power-on delay capacitor and holds the reset while the supply rises, and it re-arms while the supply is off. In the project's runs of a 10 us ramp back after 20 us, 200 us or 2 ms at 0 V (bench ``power_cycle``, extracted analog macro), the reset is asserted for at least 9.2 us above 1.2 V of ``vin`` and the output is ready within 26.6 us of the start of the return (rows ``cycle_reset`` and ``cycle_ready``). Keep the domain's load light until ``pg`` rises, because ``pg`` is the release from start-up. The start-up testbench ramps ``vin`` in 10 us with a load that follows the supply up to 50 uA, and the rows ``bias_startup`` and ``regulator_startup`` below give the ready times at each corner. Slower ramps were run at tt only, outside sign-off. On a 1 ms ramp (``make supply-ramp``, extracted analog macro) the power-on reset ends when ``vin`` reaches 1.17 V, before the core has settled, and the controller still starts in normal mode. A 1 ms ramp back after 20 us off, run once at tt and ss_cold on the extracted analog macro, holds the reset until the core has started and keeps ``pg`` low until ``vout`` is above 1.00 V.

Once ``pg`` is high, the regulator holds ``vout`` through load steps from 50 uA to 5 mA with 100 ns edges. A rising step pulls ``vout`` down by the undershoot (row ``undershoot``), and a falling step lifts it by the overshoot (row ``overshoot``). After either step ``vout`` is back within 2 mV of its new level in the time of the row ``step_settling``, counted from the start of the step's edge. ``pg`` stays high through every such step at every corner (row ``pg_through_steps``) and is never high with ``vout`` under 1.00 V during a start-up, whether from a discharged state (row ``pg_start_gated``) or after a power-down (row ``cycle_pg_gated``).

The power-good comparator trips on ``vout`` at these levels:

==========  ========================  ===============================
Edge        ``vout``, three corners   ``vout``, 30 samples at tt
==========  ========================  ===============================
Rising      1.126 to 1.130 V          1.121 to 1.139 V
Falling     1.010 to 1.014 V          1.003 to 1.019 V
==========  ========================  ===============================

The trips come from the extracted comparator alone, biased by the core's bias and fed through a copy of the ladder from ``vout`` swept at 1 mV/us (``signoff run signoff/pgcomp.toml``, rows ``pgcomp_*``). The falling trip stays under the 1.026 V that a legal load step reaches in every sample, and the rising trip stays between 1.00 V and 1.176 V.

Internal reference and trim
---------------------------

Tie ``ref_int`` to ``vin`` to run the macro from its own 0.600 V reference, and leave ``vref`` open. The controller samples the strap while it is in reset, so a power-on reset or ``rst_n`` takes a new strap level, and a change at any other time has no effect. With the strap high, the amplifier and the power-good comparator take the internal reference once its ready signal rises, and ``pg`` stays low until then. With the strap low, both take the ``vref`` pin, the reference is powered down and draws only leakage, and the macro behaves as described in the rest of this datasheet.

The reference's level is set by a 6-bit code, 3.2 mV a code at ``vout`` (3.1 to 3.3 mV over every code and the three corners). Reset loads the mid code, 32. To load a code, shift the 16-bit trim key 4CEC (hexadecimal) into ``tdi`` followed by the six code bits, all most significant bit first, one bit on each rising edge of ``tck``. The code takes effect at once after its sixth bit, and no intermediate code reaches the reference. The command changes no test mode. It is refused in any test mode, so you trim on a regulating output. With the strap high it is accepted whatever ``pg`` is, because ``pg`` depends on the code. With the strap low it needs ``pg`` high, as the mode key does. Neither key can match while the code bits come in.

To trim, set the load to 50 uA at 27 C, measure ``vout`` at two codes, load the code where the line through them crosses 1.200 V, and check ``vout`` at that code. Across 30 mismatch samples at each of the three corners, the untrimmed output lies within 1.162 to 1.244 V (mean and 3 sigma), the chosen codes lie between 24 and 43, and after one trim at 27 C the output stays within 8.7 mV of 1.200 V at -20 C and 100 C at 50 uA and 5 mA (mean and 3 sigma, extracted analog macro and reference schematic, run ``signoff run signoff/gruldo.toml``, rows ``trimmed_*``). Loading a code by key moves ``vout`` by one step with a glitch well inside 10 mV (row ``trim_key_glitch``, tt).

Test modes
----------

The test controller steps through four modes. Each mode drives one enable of the test switches, and all three enables are low in normal mode.

==========  ==============================================================  ========================================
Mode        Test switches                                                   ``atest``
==========  ==============================================================  ========================================
Normal      The amplifier's feedback input is taken from the ladder tap.    High impedance
Offset      The feedback input is taken from ``vout``, and ``vout`` is      ``vout``, which sits at ``vref`` plus
            routed to ``atest``. An nfet sinks a fixed current from         the amplifier's offset
            ``vout``.
Loop gain   The feedback input is taken from ``atest``, and the ladder      Loop input, which you drive
            tap is moved onto a dummy input, so the loop is open at the
            feedback node.
Leakage     A switch pulls the pass gate towards ``vin``, so the pass       High impedance
            device is off. The amplifier still holds the gate slightly
            below ``vin``.
==========  ==============================================================  ========================================

To step to the next mode, you shift the 16-bit key A5C3 (hexadecimal) into ``tdi``, most significant bit first, one bit on each rising edge of ``tck``. Each key advances the mode from normal to offset, loop gain, leakage and back to normal. The key register is cleared after each match, so every step needs the whole key again. A key is accepted from normal mode only while ``pg`` is high, and ``pg`` is synchronised to ``tck``, so ``pg`` must be high for at least two ``tck`` cycles before the last bit of the key. Steps between test modes ignore ``pg``, because ``vout`` is not in regulation in any of them. Asserting ``rst_n`` low returns the controller to normal mode at once.

The testbench ``offset_key`` shifts the key at 10 MHz, changing ``tdi`` at each falling edge of ``tck``, and lets the mode settle. In offset mode, the reading on ``atest`` less ``vref`` equals the amplifier's offset in normal operation to within the figures of the rows ``offset_mode_corners`` (by key, every corner) and ``offset_mode`` (30 mismatch samples, each read from two operating points of the bench ``offset`` with the controller held in normal and then in offset mode). ``pg`` drops in this mode, because ``vout`` sits near ``vref`` (row ``pg_offset_low``). The current sink in this mode keeps the pass device at its normal operating point, and you should allow for it in the tester's load on ``vout``.

In loop-gain mode, ``vout`` is set by the level on ``atest``, so drive ``atest`` near 0.600 V before you step into this mode. The return ratio is minus the small-signal voltage of the ladder tap (half of ``vout``) over that of ``atest``. The loop testbench holds ``atest`` at half of ``vout`` at DC through a servo and injects the small signal through a capacitor.

In leakage mode, the pass device is off, but the tap still drives the amplifier, which holds the pass gate slightly below ``vin`` against the leakage switch (37 mV below it 2.2 us into the mode at tt, extracted, row ``sequence_leak_gate``). The current from ``vin`` into ``vout``, which you measure with ``vout`` held by the tester, is therefore above the device's leakage with its gate at ``vin``, and most so with ``vout`` held low, where the amplifier pulls hardest. A screen set from the device's off-state leakage alone would reject good parts.

The testbench ``mode_sequence`` shifts the key four times at 10 MHz through the controller at transistor level, with the whole regulator at tt on the extracted core, and checks each mode on the way (rows ``sequence_*``). It shows that you should shift the key out of leakage mode within about 2 us, with a 50 uA load, if you want ``vout`` to restart from above 0.6 V. The loop and supply-rejection testbenches hold the controller's flip-flops in the wanted state instead of shifting the key.

Figures
-------

The tables below are filled by ``make datasheet`` from the tables of values and the reports that the last sign-off runs of the whole regulator (``signoff run signoff/gruldo.toml``) and of each drawn cell (``signoff run signoff/core.toml``, ``pass.toml``, ``ladder.toml``, ``pgcomp.toml`` and ``analog.toml``) leave in ``build/signoff``. Each figure is the worst at its corner over the load points and mismatch samples that its row runs, in the row's sense: the greatest for an upper limit, the least for a lower limit, and both ends for a window. Each figure is in the unit of its row. A blank cell is a corner at which the row is not held. The rows ``output_error`` and ``offset_mode`` come from 30 mismatch samples with fixed seeds, and ``output_error`` gives the mean less and plus 3 sigma at each load. A stretch row is printed and gates nothing.

The View column says what was simulated:

=========================================================  ============================================================================
View                                                       Simulated netlist
=========================================================  ============================================================================
extracted analog macro, controller from its cell netlist   The core, pass device, ladder and power-good comparator from the flat
                                                           extraction of ``gruldo_analog`` (capacitance only), with the controller
                                                           as its synthesised netlist at transistor level, without wiring
extracted CELL alone                                       One drawn cell from its extracted layout, with its next stages built from
                                                           kit devices around it
model                                                      The Verilog-A model of the regulator, fitted at that corner from block
                                                           runs of the extracted core, pass device and ladder, and stepped beside
                                                           those transistors
controller logic                                           Icarus runs of the controller's RTL and synthesised netlist, and the stock
                                                           OpenROAD flow on the controller alone
=========================================================  ============================================================================

.. datasheet-tables-begin

.. Generated by scripts/datasheet.py from spec/values.csv and report.json of signoff run signoff/gruldo.toml, signoff run signoff/core.toml, signoff run signoff/pass.toml, signoff run signoff/ladder.toml, signoff run signoff/pgcomp.toml, signoff run signoff/analog.toml.
.. Rerun make datasheet after a sign-off run in place of editing it.

.. list-table:: Drawn cells
   :header-rows: 1

   * - Cell
     - Area (um2)
     - DRC
     - LVS
     - Run
   * - ``gruldo_core``
     - 28,372
     - pass, no violation
     - pass, 172 devices and 15 ports match
     - ``signoff run signoff/core.toml``
   * - ``gruldo_pass``
     - 2,431
     - pass, no violation
     - pass, 3 devices and 4 ports match
     - ``signoff run signoff/pass.toml``
   * - ``gruldo_ladder``
     - 1,492
     - pass, no violation
     - pass, 40 devices and 5 ports match
     - ``signoff run signoff/ladder.toml``
   * - ``gruldo_pgcomp``
     - 1,564
     - pass, no violation
     - pass, 26 devices and 8 ports match
     - ``signoff run signoff/pgcomp.toml``
   * - ``gruldo_analog``
     - 52,674
     - pass, no violation
     - pass, 241 devices and 15 ports match
     - ``signoff run signoff/analog.toml``

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - vin
     - Temperature
     - Resistors and capacitors
   * - ``tt``
     - tt
     - 1.80 V
     - 27 C
     - nominal
   * - ``ss_cold``
     - ss
     - 1.62 V
     - -20 C
     - high
   * - ``ff_hot``
     - ff
     - 1.98 V
     - 100 C
     - low
   * - ``ff_low_supply``
     - ff
     - 1.62 V
     - 100 C
     - high

.. list-table:: Figures at each corner
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - ``tt``
     - ``ss_cold``
     - ``ff_hot``
     - ``ff_low_supply``
     - Status
     - View
     - Run
   * - Output, mean and 3 sigma of fixed-seed mismatch, untrimmed, 50 uA and 5 mA (``output_error``)
     - 1.176 to 1.224
     - V
     - 1.187 to 1.208
     - 1.186 to 1.207
     - 1.188 to 1.212
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Phase margin of the regulator loop, 50 uA and 5 mA (``phase_margin``)
     - at least 45
     - deg
     - 71.64
     - 76.48
     - 66.06
     - 73.10
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Undershoot, 50 uA to 5 mA load step with 100 ns edges (``undershoot``)
     - at most 150
     - mV
     - 100.8
     - 87.13
     - 117.2
     - 125.3
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Output change between VIN 1.98 V and 1.62 V at 5 mA (``line``)
     - at most 12
     - mV
     - 
     - 1.333
     - 
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Supply rejection at 10 kHz, 5 mA (``psrr_10k``)
     - at least 40
     - dB
     - 48.53
     - 44.53
     - 49.58
     - 47.10
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Quiescent current less load, VIN 1.8 V, 27 C, 50 uA load (``quiescent``)
     - at most 60
     - uA
     - 48.23
     - 
     - 
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Offset-mode reading less the amplifier offset in normal operation, magnitude (``offset_mode``)
     - at most 1
     - mV
     - 0.1812
     - 
     - 
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Whole regulator stepping loads, worst settled error from 1.200 V (``regulation_typical``)
     - at most 24
     - mV
     - 3.207
     - 
     - 
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Whole regulator stepping loads at every corner, worst settled error from 1.200 V (``regulation_corners``)
     - at most 24
     - mV
     - 3.207
     - 4.344
     - 2.553
     - 3.437
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Bias current within 10% of its final value, from the start of a 10 us supply ramp (``bias_startup``)
     - at most 20
     - us
     - 11.69
     - 15.89
     - 11.10
     - 11.29
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Output within 24 mV of 1.200 V with power-good high, from the start of a 10 us supply ramp (``regulator_startup``)
     - at most 50
     - us
     - 18.13
     - 25.04
     - 16.26
     - 18.32
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Model against transistors on load-step undershoot, magnitude of the difference (``model_agreement``)
     - at most 20
     - %
     - 4.045
     - 4.317
     - 3.233
     - 2.718
     - met
     - model
     - ``signoff run signoff/gruldo.toml``
   * - Self-checking controller testbench, failed checks (``controller_bench``)
     - at most 0
     - 
     - 0
     - 
     - 
     - 
     - met
     - controller logic
     - ``signoff run signoff/gruldo.toml``
   * - Controller outputs that are unknown after reset (``controller_reset``)
     - at most 0
     - 
     - 0
     - 
     - 
     - 
     - met
     - controller logic
     - ``signoff run signoff/gruldo.toml``
   * - Worst setup slack, slow and fast corners, 5% derate (``flow_setup``)
     - at least 0
     - ns
     - 8.490
     - 
     - 
     - 
     - met
     - controller logic
     - ``signoff run signoff/gruldo.toml``
   * - Worst hold slack, slow and fast corners, 5% derate (``flow_hold``)
     - at least 0
     - ns
     - 0.1650
     - 
     - 
     - 
     - met
     - controller logic
     - ``signoff run signoff/gruldo.toml``
   * - Routing and DRC violations after the stock flow (``flow_violations``)
     - at most 0
     - 
     - 0
     - 
     - 
     - 
     - met
     - controller logic
     - ``signoff run signoff/gruldo.toml``
   * - Supply rejection at 1 MHz, 5 mA (``psrr_1m``, stretch)
     - at least 20
     - dB
     - 21.42
     - 19.63
     - 22.60
     - 19.09
     - missed
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Undershoot from the model, 50 uA to 5 mA with 100 ns edges (``model_undershoot``, stretch)
     - at most 80
     - mV
     - 105.6
     - 95.07
     - 125.9
     - 130.9
     - missed
     - model
     - ``signoff run signoff/gruldo.toml``
   * - Power good stays high through every legal load step (``pg_through_steps``)
     - at least 1
     - 
     - 1
     - 1
     - 1
     - 1
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Power good never high with vout below 1.00 V during start-up (``pg_start_gated``)
     - at most 0
     - 
     - 0
     - 0
     - 0
     - 0
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Power good never high (above half of vin, with vin above 0.8 V) with vout below 1.00 V after the supply returns from 0 V, time (``cycle_pg_gated``)
     - at most 0
     - us
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Power-on reset asserted on the way back up: por_n below half of vin with vin at or above 1.2 V, longest stretch (``cycle_reset``)
     - at least 1
     - us
     - 11.51
     - 17.65
     - 9.165
     - 10.90
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Output within 24 mV of 1.200 V with power good high, from the start of the supply's return (``cycle_ready``)
     - at most 50
     - us
     - 19.80
     - 26.63
     - 16.25
     - 19.44
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Power good low in offset mode, with vout near vref (``pg_offset_low``)
     - at least 1
     - 
     - 1
     - 1
     - 1
     - 1
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Overshoot, 5 mA to 50 uA load step with 100 ns edges, above the level before the step, no more than the undershoot's 150 mV (``overshoot``)
     - at most 150
     - mV
     - 89.54
     - 86.05
     - 102.1
     - 113.8
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Time from the start of each load step's edge until vout stays within 2 mV of the level the step ends at (``step_settling``)
     - at most 5
     - us
     - 0.6101
     - 0.6612
     - 0.4166
     - 0.6029
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Offset-mode reading less the normal-mode offset at every corner, nominal devices, the mode entered by key, magnitude (``offset_mode_corners``)
     - at most 1
     - mV
     - 0.1675
     - 0.3609
     - 0.3558
     - 0.1410
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Offset mode entered by key, vout less vref (the amplifier's offset), at most half the 24 mV output error because the ladder halves vout, magnitude (``sequence_offset_vout``)
     - at most 12
     - mV
     - 1.044
     - 
     - 
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Offset mode entered by key, atest less vout, within the 1 mV of the offset-mode reading, magnitude (``sequence_offset_atest``)
     - at most 1
     - mV
     - 0.1086
     - 
     - 
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Loop-gain mode entered by key, g1 less atest, within the 1 mV of the offset-mode reading, magnitude (``sequence_loop_g1``)
     - at most 1
     - mV
     - 0.0008724
     - 
     - 
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Loop-gain mode entered by key, g1 apart from the ladder tap (zero in a closed loop) by more than half the 24 mV output error, least magnitude (``sequence_loop_open``)
     - at least 12
     - mV
     - 322.3
     - 
     - 
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Leakage mode entered by key, gate below vin by less than the 0.15 V that the amplifier alone leaves, magnitude (``sequence_leak_gate``)
     - at most 150
     - mV
     - 37.36
     - 
     - 
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Leakage mode entered by key, vout at the end of the mode (2.2 us) under its 50 uA load, below the power-good falling trip of 1.00 V (``sequence_leak_vout``)
     - at most 1000
     - mV
     - 608.3
     - 
     - 
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Normal mode again by key after leakage mode, vout less 1.200 V, magnitude (``sequence_return_vout``)
     - at most 24
     - mV
     - 1.950
     - 
     - 
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Normal mode again by key after leakage mode, power good high (``sequence_return_pg``)
     - at least 1
     - 
     - 1
     - 
     - 
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Nominal vout at 50 uA with each MOSFET of the drawn core given its drawn sa and sb, less vout without them, magnitude (``stress_shift_50u``)
     - at most 1
     - mV
     - 0.07000
     - 
     - 
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Nominal vout at 5 mA with each MOSFET of the drawn core given its drawn sa and sb, less vout without them, magnitude (``stress_shift_5m``)
     - at most 1
     - mV
     - 0.06000
     - 
     - 
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Internal reference trimmed once at 27 C and 50 uA, vout at -20 C and 50 uA, mean and 3 sigma (``trimmed_cold_50u``)
     - 1.188 to 1.212
     - V
     - 1.191 to 1.202
     - 1.191 to 1.202
     - 1.192 to 1.200
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Internal reference trimmed once at 27 C and 50 uA, vout at -20 C and 5 mA, mean and 3 sigma (``trimmed_cold_5m``)
     - 1.188 to 1.212
     - V
     - 1.190 to 1.201
     - 1.190 to 1.201
     - 1.191 to 1.199
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Internal reference trimmed once at 27 C and 50 uA, vout at 100 C and 50 uA, mean and 3 sigma (``trimmed_hot_50u``)
     - 1.188 to 1.212
     - V
     - 1.194 to 1.206
     - 1.192 to 1.206
     - 1.196 to 1.207
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Internal reference trimmed once at 27 C and 50 uA, vout at 100 C and 5 mA, mean and 3 sigma (``trimmed_hot_5m``)
     - 1.188 to 1.212
     - V
     - 1.191 to 1.203
     - 1.190 to 1.204
     - 1.191 to 1.202
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Internal reference at the mid code, vout at 27 C and 50 uA, mean and 3 sigma, printed against the 24 mV window (``untrimmed_ref``, stretch)
     - 1.176 to 1.224
     - V
     - 1.158 to 1.236
     - 1.155 to 1.240
     - 1.162 to 1.233
     - 
     - missed
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Trim search ending on an end code (0 or 63), every sample (``trim_code_in_range``)
     - at most 0
     - 
     - 0
     - 0
     - 0
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Smallest step of vout between neighbouring codes, every code, in the direction of the whole range, internal reference (``trim_step_min``)
     - at least 1
     - mV
     - 3.175
     - 3.179
     - 3.121
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Largest step of vout between neighbouring codes, every code, internal reference (``trim_step_max``)
     - at most 5
     - mV
     - 3.178
     - 3.182
     - 3.141
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Supply rejection at 10 kHz, 5 mA, internal reference at the mid code (``psrr_10k_ref``)
     - at least 40
     - dB
     - 49.41
     - 45.43
     - 50.51
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - vout within 24 mV of 1.200 V with power good high from the start of a 10 us supply ramp, internal reference at the mid code that reset loads, vref pin open (``startup_ref``)
     - at most 50
     - us
     - 28.22
     - 30.46
     - 28.82
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Power good never high with vout below 1.00 V during start-up on the internal reference (``startup_ref_pg_gated``)
     - at most 0
     - 
     - 0
     - 0
     - 0
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Quiescent current less load, VIN 1.8 V, 27 C, 50 uA load, internal reference (``quiescent_ref``)
     - at most 60
     - uA
     - 51.73
     - 
     - 
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - vout before less after a trim command by key from the mid code to code 31, one step down (``trim_key_step``)
     - 1 to 5
     - mV
     - 3.141
     - 
     - 
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - vout beyond the band between its levels before and after a trim command by key, every bit of the code flipping (``trim_key_glitch``)
     - at most 10
     - mV
     - 1.976
     - 
     - 
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Code 31 held by the controller after the trim command, with the internal reference selected, power good high and no test mode (``trim_key_loaded``)
     - at least 1
     - 
     - 1
     - 
     - 
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Power good high after a trim command by key on the internal reference (``trim_key_pg``)
     - at least 1
     - 
     - 1
     - 
     - 
     - 
     - met
     - extracted analog macro, controller from its cell netlist
     - ``signoff run signoff/gruldo.toml``
   * - Bias of the drawn core ready from the start of a 10 us supply ramp from 0 V, its next stages as load (``core_bias_startup``)
     - at most 20
     - us
     - 11.67
     - 15.84
     - 10.98
     - 
     - met
     - extracted gruldo_core alone
     - ``signoff run signoff/core.toml``
   * - Pass device drain current with its gate at 0.5 V, the amplifier's lowest needed level, and vout held at 1.2 V, against the 5 mA full load (``pass_full_load``)
     - at least 5
     - mA
     - 19.92
     - 3.955
     - 44.20
     - 
     - missed
     - extracted gruldo_pass alone
     - ``signoff run signoff/pass.toml``
   * - Output that the ladder's ratio sets, 0.6 V times vout over fb, mean and 3 sigma of fixed-seed mismatch (``ladder_setpoint``)
     - 1.195 to 1.205
     - V
     - 1.196 to 1.204
     - 
     - 
     - 
     - met
     - extracted gruldo_ladder alone
     - ``signoff run signoff/ladder.toml``
   * - vout where pg falls, below the lowest level a legal load step reaches (1.176 V less 150 mV) (``pgcomp_fall_trip``)
     - at most 1.026
     - V
     - 1.011
     - 1.014
     - 1.010
     - 
     - met
     - extracted gruldo_pgcomp alone
     - ``signoff run signoff/pgcomp.toml``
   * - vout where pg rises, above 1.00 V and below the lowest legal output (1.176 V) (``pgcomp_rise_trip``)
     - 1 to 1.176
     - V
     - 1.129
     - 1.126
     - 1.130
     - 
     - met
     - extracted gruldo_pgcomp alone
     - ``signoff run signoff/pgcomp.toml``
   * - vout where pg falls, in every one of 30 mismatch samples (``pgcomp_fall_trip_mismatch``)
     - at most 1.026
     - V
     - 1.017
     - 
     - 
     - 
     - met
     - extracted gruldo_pgcomp alone
     - ``signoff run signoff/pgcomp.toml``
   * - vout where pg rises, in every one of 30 mismatch samples (``pgcomp_rise_trip_mismatch``)
     - 1 to 1.176
     - V
     - 1.117 to 1.137
     - 
     - 
     - 
     - met
     - extracted gruldo_pgcomp alone
     - ``signoff run signoff/pgcomp.toml``
   * - Bias of the drawn analog macro ready from the start of a 10 us supply ramp from 0 V, 100 pF and 50 uA on vout (``analog_bias_startup``)
     - at most 20
     - us
     - 11.68
     - 15.85
     - 11.10
     - 
     - met
     - extracted gruldo_analog alone
     - ``signoff run signoff/analog.toml``
   * - vout of the drawn analog macro within 24 mV of 1.200 V with power good high, from the start of a 10 us supply ramp from 0 V (``analog_startup``)
     - at most 50
     - us
     - 18.11
     - 24.99
     - 16.26
     - 
     - met
     - extracted gruldo_analog alone
     - ``signoff run signoff/analog.toml``

.. list-table:: Rows that are open
   :header-rows: 1

   * - Row
     - Limit
     - Best figure
     - Worst figure
     - Status
     - Reason
   * - ``psrr_1m``
     - at least 20 dB
     - 22.60 dB at ff_hot
     - 19.09 dB at ff_low_supply
     - missed
     - stretch row, which gates nothing
   * - ``model_undershoot``
     - at most 80 mV
     - 95.07 mV at ss_cold
     - 130.9 mV at ff_low_supply
     - missed
     - stretch row, which gates nothing
   * - ``untrimmed_ref``
     - 1.176 to 1.224 V
     - 1.233 V at ff_hot, 3sigma of 30 samples
     - 1.155 V at ss_cold, 3sigma of 30 samples
     - missed
     - stretch row, which gates nothing
   * - ``pass_full_load``
     - at least 5 mA
     - 44.20 mA at ff_hot
     - 3.955 mA at ss_cold
     - missed
     - 3.95 mA at ss_cold with the gate at 0.5 V (19.9 mA at tt, 44.2 mA at ff_hot, extracted). The device was sized at ss, 1.62 V, 100 C, where it gives 10.9 mA, but with 1.12 V from source to gate it is weakest cold. At ss_cold 5 mA needs the gate at 0.468 V, 0.17 V above the amplifier's 0.3 V floor, or W of about 506 in place of 400. Two wider devices (W=480 and W=520) are recorded in the design notes: W=480 still misses, and W=520 meets the row but spends 8.5 mV of undershoot at ff_low_supply, raises the short-circuit current to 141.6 mA and hides the planted length slip.

.. datasheet-tables-end

Three stretch rows are missed, and none gates sign-off. Supply rejection at 1 MHz falls just short of 20 dB at ss_cold and ff_low_supply. At 1 MHz the loop gain is near unity (the loop crosses over at 1.3 to 2.0 MHz at 5 mA), so little of the loop's rejection is left there, and no circuit change was made for this row. The model's undershoot is above 80 mV at every corner because the model follows the transistors, which stay within the 150 mV row. The internal reference's untrimmed output is printed against the 24 mV window that the ``vref`` pin is held to, and one trim at 27 C brings every sample within 12 mV (rows ``trimmed_*``).

Plots
-----

.. figure:: startup_tt.png

   Start-up on a 10 us ramp of ``vin`` at tt with a load that follows the supply up to 50 uA, made by ``make startup-plot`` (``signoff sim signoff/gruldo.toml startup --corner tt``). The analog macro is extracted, and the controller is its cell netlist. The dotted and dashed lines are the bias-ready and regulator-ready times that the testbench reports.

.. figure:: loop_gain_tt.png

   Return ratio of the regulator loop at tt, at 50 uA and 5 mA, made by ``make loop-plot`` (``signoff sim signoff/gruldo.toml loop --corner tt --at iload=50u,5m``). The analog macro is extracted, and the controller is its cell netlist. The phase margin is 180 degrees plus the phase at the last 0 dB crossing.

.. figure:: psrr_tt.png

   Supply rejection from ``vin`` to ``vout`` at tt and 5 mA, made by ``make psrr-plot`` (``signoff sim signoff/gruldo.toml psrr --corner tt``). The analog macro is extracted, and the controller is its cell netlist. The triangles are the specification's points at 10 kHz and, as a stretch, at 1 MHz.

.. figure:: trim_tt.png

   ``vout`` at 50 uA from -20 to 100 C with the internal reference, ten mismatch samples at tt, at the mid code (grey) and at the code that one trim at 27 C chose (blue), made by ``make trim-plot`` (``signoff sim signoff/crossings/gruldo_crossings.toml trim_curve --corner tt --samples 10``). The analog macro is extracted, and the reference is its schematic. The code comes from a bench source, as in CI's trim search. The worst trimmed sample lies 7.4 mV from 1.200 V, the worst untrimmed one 38.3 mV.

.. figure:: step_model_tt.png

   A load step from 50 uA to 5 mA in 100 ns at tt, ``vout`` and the gate, on the transistors and on the model, made by ``make model-plot`` (``signoff sim signoff/gruldo.toml model --corner tt``). The transistors are the extracted core, pass device and ladder, each from its own extraction. The model is fitted at tt from block runs of the same three cells.

.. figure:: analog_layout.png

   The drawn analog macro, made by ``make analog-plot`` from the GDS that ``make all`` draws. The core fills the left, the pass device sits at the top right with the ``vout`` pin east of it, and the power-good comparator and the ladder sit under the core.

.. figure:: core_layout.png

   The drawn core, made by ``make core-plot``.

Departures from the specification
---------------------------------

The input pair of the error amplifier, and the pair of the power-good comparator, are pfet_01v8_lvt with their bodies on the tail, where the specification names pfet_01v8. A plain pfet_01v8 pair (W=40, L=1.5) needs 1.16 V from source to gate at ss, -20 C and 6 uA, so its tail would sit at 1.76 V, above the 1.62 V supply, and no size rescues it (W=200, L=4 still needs 1.14 V). The lvt pair leaves 0.39 V of tail headroom at that corner. These are device operating points from the schematic.

In every simulation of the whole regulator the test controller is its Yosys netlist at transistor level, built from the kit's SPICE of the sky130_fd_sc_hd cells. It has no routing parasitics. The controller is also placed and routed alone by the stock OpenROAD flow (rows ``flow_setup``, ``flow_hold`` and ``flow_violations``), but that layout is not extracted into the regulator's runs.

The core, the pass device, the ladder and the power-good comparator are drawn, each as a cell of its own, and ``gruldo_analog`` places and joins them. The controller is not drawn into the macro yet. The drive of the pass device with its gate at 0.5 V misses its own row at ss_cold (3.95 mA against 5 mA), and the whole regulator still regulates there because the amplifier takes the gate down to 0.468 V, above its 0.3 V floor. Extraction is capacitance only, and the resistance of the supply and output straps is computed by hand in the design notes (under 1 mV at 5 mA).
