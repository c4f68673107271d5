Design notes
============

These notes keep each design failure met so far, with its cause and its fix, and the runs that decided the loop. Every figure is from the schematic at tt, 1.8 V, 27 C unless it says otherwise. Figures of the final circuit come from ``signoff sim signoff/gruldo.toml BENCH`` or from ``make loop-probe``. Since the core was drawn, ``signoff sim`` simulates it from its extracted layout unless ``--schematic`` is given, and the entries written after that say which view they used. Figures of earlier versions come from block decks run outside CI, which are not kept.

Loop compensation
-----------------

The Cc local loop oscillated at 5 mA
   The first circuit rang at about 2.5 MHz and never settled once the load reached 5 mA. Cc, the upper mirror device and the pass device form a local loop of their own. Its two non-dominant poles have a natural frequency of sqrt(gm_pass gm_upper / (C_gate C_load)) and a damping of about 0.05 at 5 mA, where the pass gm is near 27 mS and the upper device carries 7 uA. The local loop crossed 0 dB at 44 MHz with -9 degrees of margin. The fix is a damping network from the gate, 7 kOhm of res_high_po in series with a cap_mim_m3_1, which turns the gate into a resistance at the local loop's crossover.

Damping to vin cost 100 mV of undershoot
   With the damping capacitor (1.3 pF) returned to ``vin``, the gate had to move 1.5 pF by 0.43 V on a load step, and Cc could only lend about Cc times dV/dt to do it. Undershoot was 222 to 226 mV. The capacitor now returns to ``vout`` (0.8 pF), where a falling ``vout`` pulls the gate down through it. Undershoot fell to 121 mV at tt. A smaller damping capacitor to ``vout`` gives less undershoot again (see the table below), and 0.4 pF is kept.

Phase margin at 50 uA with a 240 kOhm ladder
   With the 240 kOhm ladder, the 60 kOhm tap and the gate capacitance of the pair (about 0.5 pF with the switch junctions) made a pole near 4.4 MHz, and the loop bench read 38 degrees at 50 uA. The ladder is now 120 kOhm (10 uA), which moves the tap pole to about 9 MHz and gave 46 degrees. Cc of 2.8 pF with a 12 uA tail then gave 54 degrees at 50 uA, 44 dB of rejection at 10 kHz and a crossover of 1.6 MHz, with the W=240 pass device. The ladder current is 5 uA over its budget line, and the quiescent current is 46 uA against the 60 uA limit.

Loop bench against the normal-mode loop
   ``make loop-probe`` breaks the normal-mode loop between the ladder tap and the tap switch and measures the return ratio by Middlebrook's voltage and current injection (``benches/loop_probe.sp``). The loop bench drives ``atest`` in loop-gain mode with the tap on its dummy. The two first differed by about 10 degrees, for two causes of about 4.5 degrees each.

   The probe took its current ratio with the wrong sign. Middlebrook's current ratio is the current from ``fb`` into the ladder over the current from ``fb`` into the tap switch, and the probe negated it, so it read high. On a linear loop with a known return ratio (one transconductor, an RC load and a 30 kOhm source), the corrected formula gives the exact return ratio and the old one read 11 degrees high at 1 MHz.

   The dummy loads the tap three times as much as the input device does. The dummy (pfet_01v8_lvt, W=28, L=1.5, nf=4) has its channel inverted and tied to ``vin``, so its whole gate capacitance loads the tap. The input device's source and body sit on the tail, which follows ``g1``, so most of its gate capacitance is bootstrapped. The extra tap pole costs the loop bench about 4.5 degrees at the crossover, so the phase_margin row errs on the safe side by that much. A dummy of W=10 (nf=4) reads at most 0.6 degrees below the probe and never above it, and the switch cell now holds that dummy:

   =======  ===============  ===============  ===============  ===============  ======================
   Corner   Loop bench       Probe, sign as   Probe,           Loop bench,      Tap load at 2 MHz,
            (dummy W=28)     first written    corrected        dummy W=10       normal / loop-gain
   =======  ===============  ===============  ===============  ===============  ======================
   tt       69.2 / 83.8      78.1 / 92.3      73.5 / 88.1      73.1 / 87.7      112 / 339 fF
   ss_cold  74.9 / 85.4                       78.6 / 89.1      78.1 / 88.6      100 / 319 fF
   ff_hot   63.1 / 81.5                       67.0 / 86.0      67.0 / 85.9      134 / 343 fF
   =======  ===============  ===============  ===============  ===============  ======================

   Phase margins are in degrees at 50 uA / 5 mA, from the schematic. The loop bench is ``signoff sim signoff/gruldo.toml loop --corner tt,ss_cold,ff_hot --samples 0``. The corrected probe and the normal-mode tap load are ``signoff sim signoff/crossings/gruldo_crossings.toml loop_probe`` at the same corners (``make loop-probe`` gives 73.7 / 88.1 at tt), and the dummy's load is the ``tap_dummy`` bench of that configuration with ``--at iload=50u``. The W=10 column and the probe as first written come from copies of the switch netlist and of the probe deck, which are not kept.

Supply rejection at ss_cold
   With a pass device of W=240 the rejection at 10 kHz at ss_cold was 36.7 dB against 40 dB, while tt gave 44.2 dB. The loop crossover there was 1.35 MHz, only 1.9 dB below tt, so most of the loss came from the pass device. At 1.62 V, -20 C and 5 mA its gate sat at 0.39 V, near the amplifier's floor, and ripple on ``vin`` reached ``vout`` through its output conductance. These circuits were run (``signoff sim`` psrr at ss_cold and step at ff_hot):

   ========================================  ==================  ======================
   Pass device, damping capacitor to vout    psrr_10k, ss_cold   undershoot, ff_hot
   ========================================  ==================  ======================
   W=240, 0.8 pF                             36.7 dB             149.1 mV
   W=360, 0.8 pF                             39.9 dB             157.2 mV
   W=360, 1.2 pF                             39.6 dB             163.0 mV
   W=360, 0.5 pF                             40.0 dB             148.5 mV
   W=400, 0.4 pF                             40.5 dB             148.3 mV
   ========================================  ==================  ======================

   The W=400 pass device and the 0.4 pF damping capacitor were kept. The margins were small (0.5 dB and 1.7 mV), and the phase margin at ff_hot and 50 uA was 47.8 degrees, which the next entries widen.

Undershoot at fast, low supply, high passives
   The undershoot was 152.8 mV at ff with resistors and capacitors high, 1.62 V and 100 C, and 148.3 mV at ff_hot. The gate falls about 0.46 V on the step, and it is pulled down only by the current that Cc draws from the output-side split node, which reaches the gate through the upper mirror half. Six Cc units (4.2 pF) and upper halves of W=60, L=4 (W/L 15, where 20/5 gave 4) pass more of that current to the gate sooner. On the schematic the undershoot is now 122.7 mV at that crossing, which CI keeps as its corner ff_low_supply, and 114.8 mV at ff_hot (``signoff sim signoff/gruldo.toml step --corner ff_low_supply --samples 0 --schematic``).

Supply rejection at 10 kHz was set by the first stage
   Rejection was 40.25 dB at ff, 1.62 V, -20 C and 40.5 dB at ss_cold, and it stayed at 40.46 dB at ss_cold when Cc went from four to six units, so the loop crossover did not set it. The wider upper halves and a 14-unit tail raise the first stage's gain and give 43.7 dB and 44.4 dB on the schematic. The two tail units cost 2 uA, and the quiescent current is 48.0 uA at tt.

Phase margin at fast hot and light load
   It was 47.8 degrees at ff_hot and 50 uA. Six Cc units lower the crossover from 2.1 MHz to 1.9 MHz, and the loop bench gives 63.1 degrees on the schematic with the dummy of W=28.

Attempts on the margins
   The targets before drawing were an undershoot of at most 140 mV, 42 dB of rejection at 10 kHz, 50 degrees of phase margin and 20 mV of output error at every CI corner and crossing, with the quiescent current under 60 uA at tt. Each column is one condition of the first circuit's weakest figure: undershoot at ff_low_supply, rejection at ss_cold and phase margin at ff_hot and 50 uA. These runs used signoff's own decks with edited sizes, run in ngspice (schematic, no mismatch).

   ==========================================  ==========  ========  ========
   Circuit                                     Undershoot  psrr_10k  PM
   ==========================================  ==========  ========  ========
   First circuit                               152.4 mV    40.46 dB  48.0 deg
   Cc 5 units                                  145.4 mV    40.46 dB  58.2 deg
   Cc 6 units                                  139.8 mV    40.46 dB  66.2 deg
   Damping capacitor 10 um                     146.1 mV    40.53 dB  48.3 deg
   Pass device W=480                           159.5 mV    40.91 dB  48.1 deg
   Upper halves 40/5                           147.8 mV    42.56 dB  47.0 deg
   Tail of 16 units                            151.2 mV    42.22 dB  39.0 deg
   Cc 6, upper halves 40/4                     119.0 mV    42.48 dB  67.6 deg
   Cc 6, upper halves 60/4                     120.9 mV    43.36 dB  66.4 deg
   Cc 6, upper halves 40/4, tail 14            118.6 mV    43.48 dB  64.2 deg
   ==========================================  ==========  ========  ========

   The third attempt ran step, psrr and loop at all four CI corners and three crossings. Upper halves of 40/4 left 42.7 dB (tail 12) and 42.95 dB (tail 14) at ff, 1.62 V, -20 C, so upper halves of 60/4 with a 14-unit tail were kept. Every target is then met on the schematic but the output error at ss_cold, which reads 21.2 mV against 20 mV (1.1788 V at 5 mA, mean less 3 sigma of 30 samples, ``signoff sim signoff/gruldo.toml dc --corner ss_cold --samples 30``). The first circuit read 20.3 mV there, upper halves of 40/5 21.7 mV, upper halves of 20/5 with a 14-unit tail 23.0 mV, and lower halves of W=L=14 21.3 mV at a cost of 4 degrees. The best figure, 21.2 mV, stands against the target. The row's own limit of 1.176 V is met. Note that a new unit changes the mismatch draw of every later device, so about 13% of the difference in sigma between these circuits is sampling noise.

Offset mode lost its gain at fast hot
   The offset-mode reading was 11.6 mV off the normal-mode offset at ff_hot. With ``vout`` at ``vref`` the pass device has 1.38 V across it and leaks, so to carry only 55 uA its gate sat 0.18 V under ``vin``, where the output-side fold source leaves saturation. An nfet of W=2, L=1 from ``vout`` to ``vss``, gated by ``offset_en``, now sinks about 0.2 mA in offset mode and keeps the gate near its normal-mode level. Widths of 0.5, 1, 1.5, 2 and 4 um gave 2.71, 0.90, 0.10, 0.34 and 1.10 mV at ff_hot, and 2 um was kept because the error rises steeply below 1.5 um. The project's row offset_mode_corners holds the offset bench to 1 mV at every corner.

Amplifier and bias
------------------

A pfet_01v8 pair had no tail headroom at ss_cold
   With plain pfet_01v8 devices the pair needed about 1.0 V from source to gate at ss, -20 C, so the tail sat at 1.608 V on a 1.62 V supply and ``vout`` read 1.163 V. The pair is now pfet_01v8_lvt with its body on the tail, which leaves 0.39 V of tail headroom there. The power-good comparator's pair was changed for the same reason.

The power-good comparator kicked the tap
   A 0.8 pF filter capacitor on the selected tap kicked ``fb`` by 31 mV at every ``pg`` edge. It was removed, and the kick is now 3 to 6 mV. A falling ``por_n`` while ``vout`` is in regulation still kicks ``fb`` by about 31 mV for 50 ns, which was not traced.

The power-on reset follows the core only on fast ramps
   ``por_n`` rises 3 to 8 us after the core current settles on the 10 us ramp. On a 1 ms ramp it rises when ``vin`` reaches 1.0 to 1.24 V, before the core has settled. The controller still sees a clean reset. A supply-level gate on the delay capacitor would fix it.

The power-good comparator tripped on the wrong side of its thresholds
   With the ladder taps alone, the comparator fell at 0.998 to 0.999 V and rose at 1.1435 to 1.1439 V, from ``vout`` swept at 1 mV/us at tt, ss_cold and ff_hot. On a dip of ``vin`` to 1.2 V at 5 mA, ``vout`` sat at 0.9995 V, and ``pg`` stayed high for 3.8 us with ``vout`` under 1.00 V (0.9951 V at its lowest). The comparator now steers about 25 nA (pfet_01v8, W=0.42, L=16, from ``vbp``) into its mirror diode while ``pg`` is high and into ``out1`` while ``pg`` is low. It falls at 1.010 to 1.014 V and rises at 1.126 to 1.130 V (``signoff sim signoff/crossings/gruldo_crossings.toml pg_trip --corner tt,ss_cold,ff_hot --samples 0``). On the same dip with the same amplifier, ``pg`` now falls 1.15 us after the mid-point of the ``vin`` edge, where it fell after 4.35 us, and it is high with ``vout`` under 1.00 V for 0.61 us instead of 3.8 us. What remains is the comparator's delay, because ``vout`` falls from 1.04 V to 0.997 V in 0.12 us on that edge. The mismatch of the trips has not been run.

Testbenches
-----------

The 100 pF load was 1.8 pF
   The kit's cap_mim_m3_1 ignores its MF parameter in ngspice, so W=L=30 with MF=54 gave 1.8 pF. The load is one W=L=224 device. An AC run of one W=L=220 device read 96.9 pF.

Nodesets did not hold the controller in a mode
   The AC benches need the controller in a given mode at the operating point. ngspice falls back to gmin stepping on this circuit and drops the nodesets, and the flip-flops then settled in normal mode. ``scripts/ctrl_state.py`` writes one 1 kOhm resistor from each flip-flop's storage node to the rail of the wanted state, which leaves only that latch state as an operating point. The loop and psrr benches refuse to print a figure unless the enables read as expected.

The key register lost bits
   In the offset bench the register dropped bits, because one 0.5 ns time step spanned the whole clock edge and the next flip-flop saw its data change within it. ``.options trtol=1`` in that bench keeps the steps short at the edges, and the key enters offset mode. The bench fails if it does not.

The dc bench caught the power-on reset
   The dc bench first averaged ``vout`` from 4 to 5 us, where the power-on reset rises and moves ``pg`` and the tap select, and one sample moved 0.8 mV. It now measures from 2 to 3 us, before the shortest power-on delay (3.1 us).

A fixed current sink at power-up
   The start-up bench first drew 50 uA from time zero, which held ``vout`` at -0.77 V at 0 V supply, and the ``pg`` check counted a 0 V ``pg`` as high at a 0 V supply. The load now ramps with the supply, and ``pg`` counts as high only above half of ``vin`` and above 0.4 V.

Trapezoidal ringing flipped the controller at reset release
   Once Cc was split into units, the start-up bench at tt settled with ``vout`` at 0.6 V and ``pg`` low. ``offset_en`` and ``loop_en`` both rose at 15.5 us, in the one 10 ns step in which ``por_n`` released the asynchronous reset, with ``tck`` held low. The mode flip-flops can't reach that state by any clock edge from reset, and the node voltages alternated in sign from one step to the next, which is trapezoidal ringing. The same deck run without signoff's start-up file passed, so the outcome turned on round-off. Every transient bench now sets ``.options trtol=1``, as the offset bench already did, and the start-up bench gives 11.3 us and 15.5 us at tt (``signoff sim signoff/gruldo.toml startup --corner tt``) in about the same run time.

The Cc fault no longer reached the benches
   Once the whole regulator simulated the extracted core, the planted fault cc_on_gate (Cc wired to the gate in the amplifier's schematic) changed nothing that its benches simulate, and the undershoot stayed within its limit at every corner. It is now a fault of ``signoff/core.toml``, where the core's LVS catches it. Two slips in the pass cell were tried on the step bench first and were not caught: the damping capacitor returned to ``vss`` (143.1 mV at ff_low_supply) and the damping capacitor on the gate without its resistor (130.6 mV at ff_low_supply, 99.6 mV at tt). With six Cc units the local loop no longer needs the damping network to settle, which has not been followed up. The whole regulator's circuit fault is now ladder_tap_slip, the bottom of the ladder hung from the rise tap, which the settled error catches at every corner (32.5 to 34.2 mV).

Comparisons in ngspice scripts
   ``let x = a > b`` writes to a file in ngspice's control language rather than comparing. The benches use ``gt`` and ``lt``.

Model
-----

The model, ``model/gruldo.va``, is fitted at each corner by ``scripts/model_bench.py`` from block runs of the extracted core loaded by the pass cell, the pass cell alone and the ladder (``benches/model``). The amplifier is held at its 5 mA operating point by a servo on ``fb`` that is open above DC, and its gate is read against a drive on ``fb``, on ``vout``, on ``vin`` and against a current into the gate. Each path into the gate is then fitted against the measured gate admittance, so no path's fit leans on another's. The pass device's current is fitted over a grid of gate and drain voltages, and its gate-to-``vout`` coupling (Cgd and the damping network) from its own AC run.

A linear Cc path read the undershoot 28% high
   With every path linear, the model read 125.7 mV at tt against 97.8 mV on the transistors, while a 0.5 mA step at 5 mA read 2.28 mV against 2.46 mV. The small-signal fit was right and the large step was not. On the step, Cc pulls about 17 uA out of the split node, against about 10 uA of bias in the upper mirror device, whose transconductance then rises with its current and speeds up the split node. The model now writes the split node's charge as ``tau I0 ln(I0 + i)``, with ``I0`` the upper device's bias. That bias is the fold source's current, which is also the largest current the amplifier can source, so it is taken from the output-current sweep. With the branch and clamp below, the error is 3.0 to 4.3% at every corner.

The ladder's ratio from its AC fit
   The first ladder fit took the ratio from the AC response and read 0.5025, which put the model's ``vout`` 6 mV low. The ratio and the resistance now come from the ladder's operating point, and the AC fit gives only the tap's pole.

The input path above 50 MHz
   Two poles fit the input path's transconductance to an rms log error of 0.14 up to 100 MHz at tt and 0.17 to 0.18 at ss_cold and ff_low_supply, over the bound that the bench sets. Up to 50 MHz the error is 0.04 to 0.06. The loop crosses unity at 1 to 2 MHz, so the input path is fitted to 50 MHz and the other paths to 100 MHz.

The gate seen through the upper device
   With the gate near its floor, the upper mirror device leaves saturation and the gate sees the split node (about 5.6 pF) through the device's channel (about 1.5 kOhm). A conductance and a capacitance fitted that to an rms log error of 0.26, so the bench stopped. The gate node now has a series branch to a node behind it, which the fit leaves near 40 fF behind 350 kOhm when the device is saturated.

The swing clamp took the light-load gain at ff_hot
   The first clamp held the gate with a fixed 0.3 mS past each edge of the swing, on a 10 mV softplus. At 50 uA and ff_hot the gate rests 27 mV inside the ceiling, and the clamp there was 150 times the gate conductance, so the model's loop gain never reached unity. The edges are measured where the gain has fallen to 5% of its peak, so the clamp's conductance at an edge is now 19 times the gate conductance, and its current grows with the square of the overdrive. The model's phase margin at 50 uA and ff_hot is now 70.2 degrees against 68.2 on the loop bench. A clamp that grew exponentially stopped ngspice's operating point.

Sweeps centred on the operating point
   The swing sweep first covered 10 mV either side of the operating point, and the output-current sweep held the gate at its operating point. Where the gate rests at its floor, both missed the amplifier's linear range. The swing sweep now covers 100 mV either side in 0.2 mV steps, and the current sweep holds the gate at half of ``vin`` and is centred on its own zero of current.

Figures of the model bench in the run ``signoff run signoff/gruldo.toml``, the model against the extracted core with the pass device and ladder from their schematics:

==============  ==============  ==============  ============  ============  ==============  ==============
Corner          Undershoot,     Undershoot,     Error (%)     Gate swing,   PM 50 uA /      psrr 10 kHz
                model (mV)      transistors                   model / tr.   5 mA, model     model (dB)
==============  ==============  ==============  ============  ============  ==============  ==============
tt              101.5           97.8            3.8           379 / 375     77.3 / 92.0     48.7
ss_cold         91.7            88.0            4.2           335 / 333     81.7 / 93.0     44.6
ff_hot          120.7           117.1           3.1           459 / 453     70.2 / 90.8     49.5
ff_low_supply   126.4           122.8           3.0           464 / 459     78.0 / 92.9     47.1
==============  ==============  ==============  ============  ============  ==============  ==============

The transistors' undershoot here comes from the core, pass device and ladder alone with the 100 pF load, and reads 0.4 to 5 mV above the step bench of the whole regulator. The model's phase margin reads 2 to 4 degrees above the loop bench at 50 uA and 4 to 6 degrees above it at 5 mA, and its rejection at 10 kHz is within 0.2 dB of the psrr bench. The stretch row for the model's undershoot, 80 mV, is missed at every corner, because the model follows the transistors.

The circuit fault of the model
   pass_length_slip enters the pass device at L=0.25 in place of 0.15. At ss_cold the gate at 5 mA then sits near the amplifier's floor, and the model reads 134.7 mV against 106.2 mV on the transistors (26.8%), with its rejection at 10 kHz down from 44.6 to 20.0 dB. The other corners agree within 8% (``signoff sim`` of the model bench on a patched copy). L=0.5 was tried first. It put the regulator into dropout at ss_cold and ff_low_supply, where the bench stopped at a fit, and signoff counts a stopped bench as no catch. Slips that the model follows within 7% at every corner: the pass device at W=800 or in pfet_01v8_hvt, L=0.18, and the gate's wire estimate entered as 20 pF (undershoot near 1 V on both). The damping capacitor returned to ``vss``, the damping resistor returned to ``vout`` and the body on ``vout`` stop the bench at a fit.

Test controller
---------------

The flow wrote into HOME
   The stock flow's first run with an empty HOME left ``.klayout`` and ``.local/state/yosys/history`` there, outside ``build/``. ``scripts/ctrl_flow.py`` now points HOME at ``home`` inside its work folder for every tool it starts, and HOME and ``$FLOW_HOME`` stay unchanged.

The platform's DRC deck asked for four threads
   The sky130hd KLayout deck of the flow sets ``threads(4)``, more than the flow may use. The script runs a copy with ``threads(1)`` through ``KLAYOUT_DRC_FILE`` and fails unless the copy held exactly one threads line.

Slack by corner
   This OpenROAD builds OpenSTA on scenes, so ``sta::find_corner`` is missing ("invalid command name") and ``report_worst_slack`` takes no corner. ``flow/corner_slack.tcl`` uses ``sta::find_scene`` and ``sta::worst_slack_scene``. Its worst over both corners equals the flow's own metrics (9.0726 ns setup, 0.1585 ns hold, ``make ctrl-flow``). The worst setup slack is the 10 ns bound from ``por_n`` to the reset pins. The worst path clocked by ``tck`` has 43.0 ns.

A declared-low por_n hides the missing reset in the RTL only
   With ``por_n`` declared low, the RTL's ``negedge`` reset never fired and all three enables stayed unknown. The netlist's flip-flop primitives reset on the level and read 0, so a test of the netlist alone would pass. The reset test starts ``por_n`` at X and drives it low at 1 ns. With ``por_n`` never falling it counts 3 unknowns in each view (``python3 scripts/ctrl_sim.py reset`` on a copy of the test).

Icarus and SystemVerilog variables
   A ``string`` declared with an initial value inside a ``foreach`` was set once only (a warning), and ``automatic`` there is not supported ("sorry: Overriding the default variable lifetime"). The declaration moved out of the loop. ``%t`` prints in the 1 ps precision unless ``$timeformat(-9, 0, " ns", 0)`` is set.

Key windows that overlap
   A5C3 starts and ends with a one. Without the clear on a match, a key followed by its first 15 bits would match again, so the testbench sends that and expects no step. Each test word follows 16 zeros, so no window that overlaps a previous word can match.

Slips that the testbench catches
   Ten slips in the RTL were tried on copies, and each was caught with 4 to 32 failures: the ``pg`` condition dropped, the key compared 15 bits wide, compared one cycle late or shifted in LSB first, no clear after a match, ``por_n`` or ``rst_n`` left out of the reset, no reset on the key register, a one-flop synchroniser or ``pg`` used directly, and the mode order swapped. The planted fault ctrl_pg_ignored is the first of them.

Tester's mode sequence
----------------------

meas read a vector name that began with "at" as its keyword
   In the mode-sequence bench, ``meas tran offset_atest max atest_from_vout`` failed with "bad syntax, equal sign missing", because meas read the leading ``at`` as its ``at=`` keyword. The vector is now ``vout_on_atest``. The bench marks every measure before it runs and refuses the run if one keeps its mark.

A window past the end of a run reads zero
   A ``meas ... avg`` whose window starts after the last time point clips the window and prints 0 with no error. The mode-sequence bench checks that the transient reached its end time before it measures anything.

Loop-gain mode with the meter alone takes vout to vin
   ``atest`` is held only by the 10 MOhm and 20 pF meter, which offset mode leaves at ``vref`` plus the offset (0.599 V). Once the key opens the loop, ``atest`` decays by about 3 mV/us and the open loop takes ``vout`` from 0.6 V to ``vin`` in 6.5 us. On the way, ``vout`` passes 1.2 V, where the gap between ``g1`` and the tap crosses zero. The bench therefore measures the gap only after ``vout`` has reached ``vin`` (extracted, tt).

The 50 uA sink takes vout below ground in leakage mode
   With the pass device off, the load and the ladder discharge the output at 0.57 V/us, so ``vout`` falls from ``vin`` to ground in about 3 us, and the ideal current sink would then pull it below ground. The bench shifts the last key 0.65 us after leakage mode starts, and ``vout`` is still 0.61 V when normal mode returns. ``pg`` is high again 0.7 us after that key's match.

The amplifier pulls against the leakage switch
   In leakage mode the tap still drives ``g1``, so as ``vout`` falls the amplifier pulls the gate down against the leakage switch. The gate sits 1.6 mV under ``vin`` 0.3 us into the mode and 37 mV under it 2.2 us in (extracted, tt, 42 mV on the schematic). That is well inside the 0.15 V that the amplifier alone leaves under ``vin``.

The power-good trip bench lost its bias cell
   Once the core became one drawn cell, ``benches/pg_trip.sp`` still placed ``gruldo_bias`` alone, which signoff no longer serves ("unknown subckt"), so ``make crossings`` could not run it. The bench now places the whole core for its bias and power-on reset, with the amplifier's feedback held at ``vref``. With the extracted core the comparator falls at 1.0101 to 1.0139 V and rises at 1.1257 to 1.1299 V at tt, ss_cold and ff_hot (``signoff sim signoff/crossings/gruldo_crossings.toml pg_trip --corner tt,ss_cold,ff_hot --samples 0``), inside the ranges measured on the schematic.

Core layout
-----------

Figures in this section are from the extracted core (``signoff run signoff/core.toml`` or ``signoff extract signoff/core.toml``).

Vias landed on the device centres
   The kit's sizes were written as whole numbers (W=1), and Tcl divided them as integers, so a half width of 1/2 became 0. Source, drain and gate vias then merged, and Magic wrote the GDS with "no room for contacts". Every size is now read as a real number.

Metal painted over a via cut it
   In Magic, a strap painted after a via replaces part of the contact, which left vias too small to hold a cut. The script now queues every via and paints them after all the metal.

Shared guard rings of unequal devices broke licon spacing
   Two devices of different width that overlap their rings place their ring contacts out of step (licon.2, 62 errors). Rings are now shared only between devices of one width. Other neighbours keep 0.4 um apart, and the row's n-well is painted as one box.

The generator's gate pads on short devices are below the minimum metal 1 area
   At L=0.15 the kit draws 0.29 by 0.23 um gate pads (m1.6, 0.083 um2). The script grows both pads outwards to 0.3 um.

MIM plate straps sat too close to the bottom plate
   Metal 3 within 1.2 um of a bottom plate fails capm.2b_a and capm.11. The plate straps now change layers 3.5 um below each capacitor.

Vias lost their metal 2 enclosure
   Rounding the via edges to the grid gave 0.315 um of metal 2 where 0.32 um was needed (m2.5). The via centre is snapped to the grid first, and vias are 0.34 um long.

Two straps of one net touched on a bus
   Straps that reach one bus from both sides 0.36 um apart broke metal 1 and metal 2 spacing. Straps closer than 0.6 um now share one bridged via.

The start-up leg was slowed by its own wiring
   The first cut gave a bias_ready of 18.1 us at ss_cold, against 14.9 us for the schematic in the same bench. With the extracted capacitance removed the bench read 14.9 us again, and removing only the start node's 35 fF gave 15.2 us. The start-up leg's current is tiny, so every fF on that node delays the bias. The pull chain now sits beside the start-up nfets, so the node stays in one band at 5 fF, and ss_cold reads 16.1 us.

The gate net read 35 fF against 15 fF
   The gate bus ran the length of the interleaved fold-source row, beside the c1 and d1 buses. Keeping the bus 2 um clear of its neighbours gave 29 fF. Clustering the output-side fold sources at the centre (a common-centroid split, AAAAA BBBBB leak BBBBB AAAAA) and centring the upper mirror under them gave 28 fF. What remained was mostly drain stripes beside guard rings, so the output-side fold sources and the upper mirror halves are now drawn as finger pairs around one shared drain, and the net reads 20 fF.

Extracted gate and Cc against their estimates
   The extracted ``gate`` net carries 20.0 fF against the 15 fF estimate, summed from the capacitors on ``gate`` in the netlist of ``signoff extract signoff/core.toml``: 5.3 fF to ``vin``, 5.3 fF to ``d1``, 3.9 fF to ``vbp``, 3.0 fF to ``vss``, 1.3 fF to ``s2`` and 0.9 fF to ``c1``. Cc reads 4.373 pF in a 100 kHz AC run of that netlist at tt (supplies at 0 V, ``vout`` driven, ``s2`` held), against 4.192 pF for the six drawn units, the rest being about 0.2 pF of wiring from ``vout`` to ``s2``. With four units it read 2.915 pF against the 2.79 pF estimate. The AC deck was a one-off and is not kept. Other nets sit well above their estimates: ``g1`` 40 fF (10 fF estimated), ``s1`` 50 fF (5 fF), ``d1`` 99 fF (8 fF) and the tail 120 fF (10 fF), of which 49 fF is the pair's own n-well. ``s2`` carries 310 fF, of which 199 fF is to ``vout`` beside Cc and 62 fF is the bottom plate to the substrate. On the whole regulator the undershoot at ff_hot is 114.4 mV extracted against 114.8 mV on the schematic with its estimates.

Supply ramp and dip
-------------------

These runs are from the schematic at tt and are kept outside CI. ``make supply-ramp`` starts the regulator on a supply ramp of 1 ms from 0 V with a 24 kOhm load, because a current sink would pull ``vout`` below ground while the pass device is off. ``make supply-dip`` powers up on the 10 us ramp, then takes ``vin`` from 1.8 V to 1.2 V in 1 us, holds it for 20 us and brings it back in 1 us, at 50 uA and at 5 mA. Times in the dip are from the mid-point of each ``vin`` edge.

===========================================  ==============  ==============  ==============
Figure                                       Ramp            Dip, 50 uA      Dip, 5 mA
===========================================  ==============  ==============  ==============
``por_n`` rises                              626.8 us,       stays high      stays high
                                             ``vin`` 1.128 V
``pg`` rises                                 626.8 us,       stays high      stays high
                                             ``vout`` 1.126 V
``vout`` within 24 mV of 1.200 V             680.6 us,       at once         after 0.01 us
                                             ``vin`` 1.225 V
``vout`` lowest in the dip                                   1.171 V         1.001 V
``vout`` highest after the dip                               1.207 V         1.224 V
``vout`` at the end                          1.198 V         1.198 V         1.197 V
``pg`` high with ``vout`` under 1.00 V       never           never           never
===========================================  ==============  ==============  ==============

``vout`` stays under 0.37 V until ``vin`` reaches 1.117 V (620.8 us), where the bias starts and ``vout`` jumps to follow ``vin`` through the pass device. ``por_n`` rises 6 us later, with the core tracking ``vin`` in dropout, and ``pg`` rises with it because ``vout`` is already above the rising trip. The controller sees a clean reset. At 5 mA in the dip the pass device drops 0.18 V, ``vout`` sits at 1.017 V above the comparator's falling trip, and ``pg`` stays high.

The slow ramp first held ``vout`` below ground
   With the start-up bench's load (a current that ramps with the supply), ``vout`` reached -0.2 V while ``vin`` was 0.36 V, because nothing sources current before the pass device turns on. The ramp bench uses a 24 kOhm resistor instead.

The supply dip bench flipped the controller into two test modes
   Without ``.options trtol=1``, ``offset_en`` and ``loop_en`` both rose as ``por_n`` released at 15.5 us, and ``vout`` settled at 0.6 V. The circuit has no clock edge there. The 10 ns trapezoidal steps rang around the reset release and flipped the latches, as in the other transient benches, and the same option holds them.

Crossings
---------

Every block's shortest bench runs once at the crossings below, outside CI, by ``make crossings``. It writes ``build/crossings/table.rst`` from each run's ``spec/values.csv``, with the command that made each figure. The corners are in ``signoff/crossings/gruldo_crossings.toml``, which includes the project's configuration and adds only its own corners, one nominal output row and its own benches.

==================  =======  =====  ======  =================
Crossing            Process  vin    Temp    Resistors and caps
==================  =======  =====  ======  =================
ss_cold_low_rc      ss       1.62   -20 C   low
ss_hot_low_supply   ss       1.62   100 C   high
ff_hot_low_supply   ff       1.62   100 C   low
ff_hot_high_rc      ff       1.98   100 C   high
ff_cold_low_supply  ff       1.62   -20 C   low
==================  =======  =====  ======  =================

Every row is met at every crossing, in the run of ``make crossings`` with the drawn core extracted and the other blocks from their schematics, without mismatch:

==================  ==============  ============  ==========  ============  ===========  ==================
Crossing            Bias / ready    PM 50 uA /    Undershoot  psrr 10 kHz   Offset mode  vout 50 uA / 5 mA
                    (us)            5 mA (deg)    (mV)        / 1 MHz (dB)  (mV)         (V)
==================  ==============  ============  ==========  ============  ===========  ==================
ss_cold_low_rc      15.2 / 19.8     71.2 / 84.7   81.7        42.3 / 21.8   0.33         1.196 / 1.195
ss_hot_low_supply   12.4 / 18.1     74.1 / 88.6   116.6       47.0 / 20.0   0.40         1.199 / 1.197
ff_hot_low_supply   12.2 / 15.5     67.3 / 85.6   116.6       45.9 / 21.9   0.07         1.199 / 1.196
ff_hot_high_rc      11.5 / 17.8     75.3 / 88.8   119.8       49.8 / 20.0   0.31         1.202 / 1.198
ff_cold_low_supply  14.1 / 17.8     72.6 / 85.5   81.6        43.8 / 21.9   0.09         1.196 / 1.195
==================  ==============  ============  ==========  ============  ===========  ==================

The closest figures to the design targets are 42.3 dB of rejection at 10 kHz at ss_cold_low_rc and 67.3 degrees at ff_hot_low_supply and 50 uA. The stretch row at 1 MHz reads 19.97 dB at ss_hot_low_supply, just under its 20 dB. The nominal output stays within 5 mV of 1.200 V at every crossing, which leaves the mismatch its share of the 24 mV window. On the amplifier, pass device and switches as they were before the margins were widened, the same runs missed seven rows: 38.2 dB of rejection at ss_cold_low_rc, undershoots of 150.9 mV at ss_hot_low_supply and 152.8 mV at ff_hot_high_rc, offset-mode errors of 3.2 mV at ff_hot_low_supply and 7.7 mV at ff_hot_high_rc, and the stretch row at 1 MHz twice.
