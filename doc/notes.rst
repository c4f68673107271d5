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

The core's matching: diffusion stress and the redrawn core
----------------------------------------------------------

Every figure in this section is at tt, nominal (no mismatch), on the extracted core, unless it says
30 samples.

Design failure: the fold sources drawn in two finger styles (finding 29)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

**Failure.** With each MOSFET of the extracted core given its drawn ``sa`` and ``sb``, the whole
regulator's output moves from 1.19801 / 1.19674 V to 1.21504 / 1.21383 V at 50 uA / 5 mA: a shift of
17.03 / 17.09 mV, about 70% of the 24 mV output-error budget before any mismatch. No extracted run saw
it, because Magic's extraction writes no ``sa`` or ``sb`` and the kit's model then leaves the
length-of-diffusion terms out. The review's figures (1.2149 / 1.2137 V against 1.1980 / 1.1968 V) are
reproduced within 0.1 mV by the bench below, run on today's layout (``signoff sim`` with a private copy
of the configuration, out folder ``build/sim/core_stress_today``).

**Cause.** The old script drew 8 of the 10 output-side fold units (MF2) as shared-drain finger pairs,
each finger with 0.29 um of diffusion on its source side and 4.58 um on its drain side (through the
other finger), and the other 2 MF2 units and all 10 input-side units (MF1) as single fingers with
0.29 um on each side. The kit's pfet_01v8 carries about 15% more current with 0.29 / 0.29 um than with
no stress, and about 6% more with 0.29 / 4.58 um, so MF1 sourced roughly 6 to 7% more than MF2. The
fold's current difference is an input offset of about 8.4 mV, which the 2:1 ladder doubles at
``vout``. Giving ``sa`` and ``sb`` to the 20 fold units alone moves the output by 17.6 / 17.6 mV;
giving them to the other 111 MOSFETs alone moves it by 0.67 / 0.81 mV. The fold sources are the whole
failure.

**Fix.** The fold sources are redrawn as 20 single-finger units of one drawing, every drain on the
right, interleaved ABBA five times so that MF1 and MF2 share one centroid, with a dummy unit at each
end of the group. On the redrawn core every W=4 L=4 pfet (tail, bias mirror, both fold sources,
dummies) has 0.29 / 0.29 um, the mirror's upper halves are all shared-drain pairs (0.29 / 4.58 um,
both sides alike), and the shift is 0.07 / 0.06 mV (run ``build/sim/core_stress``).

Method: the drawn ``sa`` and ``sb`` on the simulated netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``scripts/stress.py`` is the command bench ``stress`` of ``signoff/gruldo.toml``. It names the drawn
core and the schematic pass device, ladder, comparator and controller in ``cell``, reads
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, and:

1. Flattens ``build/layout/gruldo_core/gruldo_core.gds`` with KLayout's Python module and extracts the
   flat cell with Magic, as signoff does (``extract all``, no resistance). Each device line of Magic's
   ``.ext`` holds a point inside the gate, W, L and its terminals' nodes.
2. Measures each gate in KLayout: the gate is the poly over diffusion at that point, the channel runs
   where diffusion lies beyond the gate on both sides, and ``sa`` and ``sb`` are the distances from the
   two gate edges along the channel to the ends of the continuous diffusion, through any other gate.
   They are sampled at 16 places across the width and averaged as BSIM4 does for an irregular
   diffusion (1 / (sa + L/2) averaged over the width). The measured W and L must equal Magic's.
3. Matches the ``.ext`` circuit to the ``gruldo_core`` subcircuit of ``$SIGNOFF_NETLIST`` (schematic
   names, unnamed nets named by coordinates): colour refinement from the port names, over MOSFETs,
   resistors and MIM capacitors, with source and drain interchangeable. Where symmetric nets remain,
   one pair is fixed and refinement goes on.
4. Groups MOSFETs that share all four terminals, W and L (parallel fingers) and gives each group of
   the netlist its group's ``sa``/``sb`` pairs, in any order. A group whose counts differ, or a MOSFET
   left with no pair, fails the bench; so does a macro that does not place the subcircuit that was
   given the lengths.
5. Runs the whole regulator's output as ``benches/dc.sp`` does (``benches/stress/dc.sp``: the 3 us
   transient from the bias running with the controller held in reset, ``pordly`` checked to start near
   0 V, and the settling check), nominal, at 50 uA and 5 mA, once on ``$SIGNOFF_NETLIST`` and once with
   the lengths, four runs in parallel (about 12 s in all). It prints ``vout_50u``, ``vout_stress_50u``,
   ``shift_50u`` and the same at 5 mA, the shifts as magnitudes in mV, and leaves ``stress.csv`` (each
   MOSFET's ``sa`` and ``sb``) in the run folder.

Rows at the end of ``signoff/gruldo.toml`` under ``# Diffusion stress``: ``stress_shift_50u`` and
``stress_shift_5m``, at most 1 mV, at tt, because the stress terms move matched devices alike at every
corner and the mismatch is one of drawn geometry (the review's 8.4 mV of input offset read 8.3 to
8.5 mV at the three CI corners). Met: 0.07 and 0.06 mV. ``tests/test_stress.py`` covers the ``.ext``
and netlist readers, the matching with parallel fingers, the failures, the gate measurement (shared
drain pair, a channel along y, an irregular diffusion) and the macro's hierarchy check.

If ``gruldo_analog`` is later listed with its layout in ``signoff/gruldo.toml``, the macro takes the
analog macro's flat extraction and not the ``gruldo_core`` subcircuit; the bench then fails on its
hierarchy check rather than printing a zero shift, and needs the core's devices matched inside the
flat netlist.

The redrawn core (findings 30 and 39)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``layout/gruldo_core.tcl`` places the kit's devices in rows and writes each net's straps out: a metal 1
bus at a chosen track of the band between two rows, with every terminal of that net facing the band
dropped to it in metal 2, metal 2 risers at chosen x, and the labels. Nothing assigns nets to bands,
sizes bands from their contents, builds trunks or places labels; a check still refuses drops from the
two sides of a band that would meet. Rows, bottom to top: the beta multiplier's resistors, the bias
nfets, the bias pfets (the start-up pull chain over the start-up nfets), the switch nfets, the switch
pfets and the tap dummy, the tail and bias mirror units, the input pair, the mirror's lower and upper
halves, the fold sources, and Cc. The power-on delay capacitor sits east of the switches, far from Cc.

- Tail and bias mirror: one row of 18 copies of the W=4 L=4 unit directly under the pair's well,
  drains to the right, ``d TTTT P1 TTTTTT P2 TTTT d``, so MP1 and MP2 sit 3.5 units either side of the
  tail's centre. The tail is one bus in the band under the pair, joined to the pair's ring bar at its
  two dummies.
- Pair ABBA in its own well on the tail, and the mirror rows ABBA with end dummies, as before; all
  centred on the fold sources' centroid.
- ``s1`` rises at the west end of the mirror rows, ``s2`` at the east end and on over a fold unit (clear
  of its terminals) to Cc's bottom plates, so the two never run side by side.
- ``gate`` is one bus in the band between the upper mirror halves and the fold sources, with empty
  tracks on each side, out to the east edge between two ``vin`` stubs.
- The offset-mode sink's 0.2 mA: every via1 on ``vout`` (the sink's drain, each drop, bus and riser)
  has two cuts, one above the other (0.26 by 0.64 um; the GDS holds 19 such pairs).
- Port edges: ``vref`` west; ``gate`` and ``vout`` east, ``vin`` just above and below ``gate``; ``fb``,
  ``vbp`` and ``por_n`` south; ``offset_en``, ``loop_en``, ``leak_en``, ``atest``, ``g1``, ``nres`` and
  ``pordly`` north, each on metal 2 risers at the west; ``vin`` and ``vss`` on risers at the east edge
  that reach the north and south edges, with stubs to the east edge.

``signoff run signoff/core.toml``: SIGNOFF PASS (KLayout and Magic DRC clean, LVS 167 devices and 15
ports, ``core_bias_startup`` 10.98 to 15.84 us, worst at ss_cold, against 20). Both faults are caught
by LVS: ``cc_plates_swapped`` (mended for the new script: it swaps the plates in the Cc row's entries)
and ``cc_on_gate``. The core covers 28,372 um2 (158.1 by 179.5 um) against 37,805 um2. The script is
721 lines against 695; the automatic part is gone, and the net-by-net straps take about 150 lines.
``make core-plot`` draws the picture in ``doc/core_layout.png``.

Extracted couplings
^^^^^^^^^^^^^^^^^^^

From the C-only extraction that signoff simulates (``build/extracted/gruldo_core.spice`` of today's
layout, saved before the redraw, and ``build/signoff/core/netlists/gruldo_core.spice``), summing the
capacitors between each pair of nets:

=========================  ==========  ===========
Net or pair (fF)           today       redrawn
=========================  ==========  ===========
``s1`` to ``s2``           14.3        3.5
``s2`` to ``pordly``       11.0        0.0
``tail`` to ``vgn``        12.4        1.6
``tail`` to ``vin``        17.9        11.6
``s1``, total              50.2        41.5
``s2``, total              310.5       291.2
``tail``, total            119.2       94.0
``gate``, total            20.0        33.0
``g1``, total              37.5        54.6
=========================  ==========  ===========

``gate`` is 13 fF higher: the interleaved fold spreads the ten MF2 drains over about 95 um of one bus,
where the old pairs clustered them at the centre (``gate`` to ``vin`` 9.1, to ``vss`` 6.5, to ``d1`` 6.1,
to ``c1`` 4.3 fF). At about 0.12 mV a fF that is some 1.6 mV of undershoot; the step bench reads 0.8 mV
more. ``g1`` gains 17 fF from its riser to the north edge and its bus to the west risers, next to the
pair's gates of about 350 fF; the loop bench reads 0.7 degrees less.

The regulator on the redrawn core, at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============================================  ==================  ==================
Row                                            today               redrawn
=============================================  ==================  ==================
``dc``, mean -/+ 3 sigma of 30 samples (V)      1.180 to 1.215      1.1839 to 1.2103
``step``, undershoot (mV)                       95.9                96.7
``loop``, phase margin 50 uA / 5 mA (deg)       73.8 / 87.4         73.1 / 86.8
``psrr``, 10 kHz / 1 MHz (dB)                   48.5 / 21.7         48.5 / 21.5
``stress``, shift 50 uA / 5 mA (mV)             17.03 / 17.09       0.07 / 0.06
=============================================  ==================  ==================

Every row stays met. The step bench also reads 3.22 mV of settled error, power good high through the
steps, 88.3 mV of overshoot and 0.58 us of settling. The dc band is narrower, but 30 samples carry about
30% of uncertainty in 3 sigma and the redraw renumbered the devices, so each draws other mismatch; the
nominal outputs are 1.19803 / 1.19676 V against 1.19801 / 1.19674 V. The runs are ``signoff sim signoff/gruldo.toml BENCH --corner tt`` for each bench,
made before the pass device, the ladder and the comparator were drawn.

Pass device and ladder layout
-----------------------------

The pass device and the feedback ladder are drawn as leaves of their own, ``gruldo_pass`` by ``layout/gruldo_pass.tcl`` and ``gruldo_ladder`` by ``layout/gruldo_ladder.tcl``. Each has its own configuration, ``signoff/pass.toml`` and ``signoff/ladder.toml``, with DRC, LVS and one row. Figures marked extracted come from ``signoff run`` on that configuration, with the capacitance-only extraction. You draw either cell with ``make build/layout/CELL/CELL.gds`` and check it with ``signoff run signoff/pass.toml`` or ``signoff run signoff/ladder.toml``, and ``signoff extract`` on the same configuration gives you the LVS result in seconds.

The pass device is one kit pfet_01v8 of 80 fingers, 5 um wide and 0.15 um long, in its own n-well and guard ring on ``vin``. The 81 source and drain stripes sit at a pitch of 0.48 um. Each stripe runs in metal 1 and metal 2 together, joined by a column of 15 via1 cuts along its length. Drain stripes leave downwards through six via2 cuts into a metal 3 drain strap, which a metal 4 plate covers with 510 via3 cuts and takes south into the ``vout`` bus. Source stripes leave upwards through five via2 cuts each and a 294-cut row in a metal 2 plate above the drains, which also ties the ring, into the ``vin`` plate on metal 3 and 4. Both buses are metal 3 and metal 4 together, 15.0 um (``vin``) and 15.2 um (``vout``) wide, joined by via3 arrays. The damping resistor (res_high_po_0p69, L=13.5) and capacitor (cap_mim_m3_1, 14 by 14 um) sit west of the device, between the gate strap and the south edge. The capacitor's bottom plate joins the ``vout`` bus on metal 4 only, because metal 3 must keep 1.2 um from a MIM bottom plate.

The ladder is one kit res_high_po_1p41 array of 42 units, 12.835 um long at a pitch of 1.89 um, inside one p+ guard ring on ``vss``, with a dummy at each end. Positions 1 to 20 hold units above and below ``fb`` in turn, and positions 21 to 40 hold the mirror image, so both halves have their centroid at the centre of the row and a linear gradient cancels at ``fb``. The upper chain runs from ``vout`` at position 40 through 38, 36 and so on to 22, then 19, 17 and so on to 1, which is the feedback unit. The lower chain runs from ``fb`` through 2, 4 and so on to 20, then 21, 23 and so on to 39, which ends on the ring. Links are metal 2 straps on two tracks above each row of pads, and the taps reach the west edge on metal 3.

Ports
~~~~~

Coordinates are in um from each cell's lower left corner.

=========  ==============  ======  =============================================  ==================
Cell       Port            Layer   Edge and extent                                Label
=========  ==============  ======  =============================================  ==================
pass       ``vin``         met4    north edge, x 0 to 65.0, y 22.4 to 37.4,       (44.0, 37.1),
                           met3    also on the west and east edges                (0.3, 30.0),
                                                                                  (64.7, 30.0)
pass       ``gate``        met2    west edge, y 20.0 to 20.6, between ``vin``     (0.1, 20.3)
                                   straps on metal 2 at y 19.0 to 19.6 and
                                   21.0 to 22.8
pass       ``vout``        met4    south edge, x 21.06 to 65.0 (met3 from 22.8),  (44.0, 0.3),
                           met3    and east edge, y 0 to 15.2                     (64.7, 7.5)
pass       ``vss``         met1    south edge, x 0 to 4.9, and west edge,         (2.5, 0.3),
                                   y 0 to 14.0                                    (0.3, 12.0)
ladder     ``vout``        met3    north edge, x 76.5 to 77.4                     (76.955, 18.2)
ladder     ``fb``          met3    west edge, y 16.8 to 17.4                      (0.1, 17.1)
ladder     ``tap_fall``    met3    west edge, y 15.7 to 16.3                      (0.1, 16.0)
ladder     ``tap_rise``    met3    west edge, y 2.0 to 2.6                        (0.1, 2.3)
ladder     ``vss``         met1    south edge, x 0 to 80.2, and east edge,        (40.1, 0.08),
                                   y 0 to 18.3                                    (80.12, 9.15)
=========  ==============  ======  =============================================  ==================

The pass cell is 65.0 by 37.4 um and the ladder 80.2 by 18.3 um. The ladder's ``vout`` is its own sense strap, meant to be joined at the macro's ``vout`` pin and not to the pass device's bus.

Current density at the short-circuit current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pass device carries 99 mA with its gate and ``vout`` at 0 V at ff, 1.98 V, -20 C. Each gate finger then carries 1.24 mA, so every inner stripe collects 2.48 mA, or 0.495 mA for each um of its length. The limits are those of the kit's tech LEF (average current at 90 C). The metal 1 and metal 2 of one stripe share their current in proportion to their widths, because via1 joins them along the whole stripe.

========================================  ===================  ==========  ============
Level                                     Drawn                Worst (mA)  Limit (mA)
========================================  ===================  ==========  ============
mcon, one stripe                          14 cuts              2.48        5.04
Source stripe, met1 0.26 um and met2      at the foot of its   1.41        1.62
0.32 um, upward                           via2 column
Drain stripe, met1 0.26 um and met2       at the top of the    1.26        1.51
0.28 um, downward                         drain strap
via1, one stripe                          15 cuts              2.48        4.35
via2, one drain stripe                    6 cuts               2.48        2.88
via2, one source stripe                   5 cuts and its       2.48        5.9
                                          share of the plate
via3, drain strap to the vout plate       510 cuts             99          245
vin bus at its west end, met3 and met4    15.0 um              99          204
vout bus at its east end, met3 and met4   15.2 um              99          207
========================================  ===================  ==========  ============

An earlier arrangement failed this check. It had the drains in a middle metal 3 strap and the sources in two straps above and below, with metal 4 stripes taking each net out. By hand estimate, the lower source strap's path through metal 4 was about 2 Ohm higher for each stripe than the upper plate, so about 76% of each source stripe's current would have gone up, and the stripe's metal 2 alone would have carried 1.44 mA against its 0.9 mA. Drains now leave only downwards and sources only upwards, and the stripe's two metals carry the current together.

Bus resistance and drop
~~~~~~~~~~~~~~~~~~~~~~~

The extraction is capacitance only, so the resistance from each port edge to the device's stripes is computed by hand. The kit's tech LEF gives 0.125 Ohm/sq on metal 1 and metal 2, 0.047 Ohm/sq on metal 3 and metal 4 (0.0235 Ohm/sq for the two together), and 9.3, 4.5, 3.41 and 3.41 Ohm for one mcon, via1, via2 and via3 cut. Cuts of one level are taken in parallel. A stripe or plate fed uniformly along its length counts one third of its length. Below the first metal the stripes belong to the device model.

==========================================  ===============  ===============  ===============
Part                                        vin from north   vin from west    vout to east
                                            (mOhm)           (mOhm)           (mOhm)
==========================================  ===============  ===============  ===============
mcon (574 source, 560 drain cuts)           16.2             16.2             16.6
via1 (615 source, 600 drain cuts)           7.3              7.3              7.5
Stripes, met1 and met2 in parallel          8.8              8.8              8.8
via2 (499 source, 240 drain cuts)           6.8              6.8              14.2
Plates and bus, met3 and met4               8.2              55.7             17.2
Total                                       47               95               64
Drop at 5 mA (mV)                           0.24             0.47             0.32
==========================================  ===============  ===============  ===============

The ``vout`` path to the south edge is 57 mOhm. The north path of ``vin`` assumes the supply is fed along the whole north edge. The west path counts 23.4 um of bus from the west edge to the device (1.56 squares) and the device's own 41.2 um as a distributed load. At 5 mA the drops come to less than 1 mV in all, against the 0.42 V of headroom at 1.62 V, and the ladder senses ``vout`` at the pin, where the bus drop lies inside the loop.

Drive at full load
~~~~~~~~~~~~~~~~~~

The row ``pass_full_load`` holds the device's drain current with its gate at 0.5 V through 100 kOhm and ``vout`` held at 1.2 V through a 1 Ohm sense resistor, at least 5 mA at every corner (``signoff run signoff/pass.toml``, extracted).

=========  ==============  ================================================
Corner     Current (mA)    Command
=========  ==============  ================================================
tt         19.92           ``signoff run signoff/pass.toml``
ss_cold    3.95            same
ff_hot     44.20           same
ss, 100 C  10.90           ``signoff sim signoff/pass.toml pass_drive
                           --corner ss_cold --at temp=100``
=========  ==============  ================================================

The row is missed at ss_cold, and the schematic reads 3.90 mA there (``--schematic``). The device was sized at ss, 1.62 V, 100 C, where it gives 10.9 mA, but with 1.12 V from source to gate it runs below the point where its current stops rising with temperature, so it is weakest cold. At ss_cold it reaches 5 mA with its gate at 0.468 V (7.66, 6.84, 6.06 and 5.31 mA at 0.40, 0.42, 0.44 and 0.46 V, ``--at vgate=0.4,0.42,0.44,0.46``), which is 0.17 V above the amplifier's 0.3 V floor. Meeting the row at 0.5 V needs about W=506 in place of 400. Two wider devices were drawn and run on the extracted macro, each with the cells east of the pass device moved by its extra width (``signoff run signoff/pass.toml``, ``signoff run signoff/analog.toml`` and ``signoff sim signoff/gruldo.toml step``, ``loop``, ``psrr`` and ``model`` at the four corners, ``--samples 0``, on a copy of the project):

======================================  ==================  ==================  ==================
Figure                                  W=400, nf=80        W=480, nf=96        W=520, nf=104
======================================  ==================  ==================  ==================
Drive at ss_cold, gate at 0.5 V (mA)    3.95                4.74                5.14
Undershoot, tt / ss_cold / ff_hot /     98.4 / 87.9 /       107.3 / 93.2 /      110.3 / 95.9 /
ff_low_supply (mV)                      121.0 / 126.7       129.0 / 132.1       132.7 / 135.2
Least phase margin, 50 uA (deg)         66.1                65.6                65.4
Least psrr_10k (dB)                     44.5                44.8                44.9
model_agreement, ss_cold (%)            4.32                3.83                3.90
pass_length_slip's figure, ss_cold (%)  24.4, caught                            13.2, not caught
Short-circuit current (mA)              99                                      141.6
======================================  ==================  ==================  ==================

W=480 still misses the row. W=520 meets it, but spends 8.5 mV of the undershoot's margin at ff_low_supply (4.8 mV left under the 140 mV design target), raises the short-circuit current to 141.6 mA, past what the buses were sized for, and hides the planted length slip from the model bench. The regulator holds every row at ss_cold with W=400, because the amplifier takes the gate down to 0.468 V there, so the device stays at W=400 and the row stays open in ``signoff/pending`` with its best figure.

Extracted gate and output
~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted ``gate`` net carries 46 fF against the 20 fF estimate of the schematic (``signoff extract signoff/pass.toml gruldo_pass``): 30 fF to ``vin``, 11 fF to ``vout`` and 5 fF to ``vss``. Most of it is the poly gates' sidewalls beside the source and drain stripes of 80 fingers, which any finger layout of this device carries. At about 0.12 mV of undershoot for each fF, that is about 3 mV more undershoot than the estimate. ``vout`` carries 179 fF against its 40 fF estimate, which the 100 pF load swamps.

Ladder units
~~~~~~~~~~~~

The units are res_high_po_1p41 with L=12.835 um. The design review of the plan (finding 36) calls for units of twice the width and length of the old 0.69 by 5.75 um ones, 1.38 by 11.5 um, and these are the nearest that the kit draws and simulates:

- The kit's Magic generators draw only their own width. The 0.69 um generator asked for W=1.38 prints "Resistor width must be <= 0.690 um" and draws 0.69 um, and there is no generator for the width-free res_high_po.
- The kit's res_high_po_0p69 model fixes its width, and ngspice accepts a W=1.38 on it without a word. Such a unit at L=11.5 simulates as 5.94 kOhm, a 0.69 um wide resistor twice as long.
- Magic extracts a 1.41 um wide resistor as res_high_po_1p41, and a 1.38 um one as the width-free res_high_po, whose model the kit fits but whose layouts the kit does not draw.
- In the kit's models, res_high_po_1p41 is the scalable res_high_po at W=1.41. Its body mismatch scales as 1/sqrt(W L) and its head mismatch as 1/sqrt(W), so both shrink with the wider unit.

At 1.41 um, L=12.835 um gives 3233.9 Ohm at tt against 3233.8 Ohm for the old unit, in a one-off ngspice run of both units at 30 mV with the kit's models. L=11.5 would give 2926 Ohm. The total stays near 129 kOhm and every tap keeps its ratio, because every unit is the same.

The kit's coefficients give each old unit a sigma of 42.7 Ohm (1.32%) and each new unit 18.7 Ohm (0.58%). With 20 units on each side of ``fb``, 3 sigma of the output that the ratio sets is 7.5 mV with the old units and 3.3 mV with the new ones.

==========================================  =================  ==========  ===============================================
Ladder                                      Mean and 3 sigma   3 sigma     Command
                                            (V)                (mV)
==========================================  =================  ==========  ===============================================
0.69 by 5.75 um units, schematic            1.1924 to 1.2074   7.5         ``signoff sim signoff/ladder.toml ladder_ratio
                                                                           --schematic --samples 30``, on the old schematic
1.41 by 12.835 um units, schematic          1.1968 to 1.2032   3.2         same, on the new schematic
1.41 by 12.835 um units, extracted          1.1962 to 1.2043   4.1         ``signoff run signoff/ladder.toml``
==========================================  =================  ==========  ===============================================

The row ``ladder_setpoint`` holds the mean and 3 sigma of 30 samples within 5 mV of 1.200 V, and the old units miss it. The sigma of 30 samples scatters by about 13%, and the extracted run read 1.35 mV, where other seeds gave 1.27 and 1.11 mV (``--seed 2`` and ``--seed 3``) against the kit's 1.10 mV. On the output error, the ladder's 7.5 mV was one term of the 18.0 mV of 3 sigma at ss_cold. Taken in root-sum-square, the new units bring that to about 16.7 mV, which puts the row output_error about 1.3 mV further inside its 24 mV.

Effect of the larger units on the whole regulator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The larger units carry about four times the capacitance to the substrate. The loop bench reads 73.1 / 86.8 degrees at tt and 67.4 / 84.5 degrees at ff_hot (50 uA / 5 mA), against 73.8 / 87.4 and 68.2 / 85.3 before (``signoff sim signoff/gruldo.toml loop --corner tt,ff_hot --samples 0``, core extracted, ladder schematic). The undershoot at ff_low_supply is 124.5 mV against 122.4 mV before, and the settled error 3.5 mV (``signoff sim signoff/gruldo.toml step --corner ff_low_supply --samples 0``, same views).

The model bench stops on the ladder's pole. Its single-pole fit of the tap up to 200 MHz reads an rms log error of 0.053 at tt, 0.072 at ss_cold, 0.037 at ff_hot and 0.077 at ff_low_supply, over its bound of 0.05, because the ladder's distributed capacitance now bends the tap's response below 200 MHz. With the fit taken to 50 MHz, as the input path already is, a copy of the project met the bound and gave model errors of 4.36% at ss_cold and 2.78% at ff_low_supply, with the pass device extracted (``signoff sim signoff/gruldo.toml model --corner ss_cold,ff_low_supply`` on that copy).

Planted faults
~~~~~~~~~~~~~~

Once the whole regulator simulates the drawn leaves, a slip in a schematic alone stops at LVS and never reaches the benches. Each circuit fault therefore plants the same slip in the layout script and in the schematic, so LVS still matches.

=====================  ============================================  ========================  =========================================
Fault                  Slip                                          Build                     Result on a patched copy
=====================  ============================================  ========================  =========================================
``ladder_tap_slip``    lower chain hung from ``tap_rise`` instead    ``make netlists layout``  LVS matches, ladder_setpoint reads 1.1664
                       of ``fb``, in the schematic's label and in                              to 1.1741 V (``signoff run
                       the layout's link from unit 2                                           signoff/ladder.toml``)
``pass_length_slip``   L=0.25 in place of 0.15, in the schematic                               DRC clean, LVS matches, the model bench
                       and in the layout's length and finger pitch                             reads 24.5% at ss_cold against 20%,
                                                                                               with the fit taken to 50 MHz
=====================  ============================================  ========================  =========================================

The layout script gives the finger pitch explicitly, because the kit's generator does not step it with the length (0.48 um at L=0.15 and 0.54 um at L=0.25). If you change the device's length, you change the pitch with it. The ladder's configuration also runs ladder_tap_slip against its own row, so you see at once whether the drawn slip still matches its schematic.

Other failures met while drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Contacts on two sides of a resistor's ring collided
   With mcon rows on both the bottom and the left side of the damping resistor's ring, the kit's generator placed two contacts 0.19 um apart at the corner (mcon.2). The ring now has contacts on its bottom side only, where the ``vss`` strap joins it.

Two via2 rows crowded the ring tie
   A via2 row on the ring's metal 2 sat 0.195 um from the top of the source stripes' via2 columns (via2.2). The source plate now carries its via2 row 0.32 um above the columns.

A label on a device's own metal is no port
   The ladder's south ``vss`` label first sat on the guard ring's metal 1, which belongs to the kit's device cell, and Magic placed it on space. The ring's south and east sides now have metal 1 of the top cell under the labels.

Power-good comparator layout
----------------------------

The comparator is one cell, ``gruldo_pgcomp``, drawn by ``layout/gruldo_pgcomp.tcl`` and judged alone by ``signoff run signoff/pgcomp.toml``. It measures 57.5 by 27.2 um (1,564 um2, against 2,500 um2 in the area estimate). The ``vss`` rail runs along the south edge with the nfets standing on it, and the ``vin`` rail runs along the north edge with the pfets hanging from it. The input pair sits between the two rows in its own n-well. The logic is at the west end, as columns of a pfet over an nfet joined by metal 3, and the hysteresis steering switches and tap switches are at the east end, in an n-well that joins the north row's well. Nets between the rows run on metal 2 tracks.

The input pair is one kit device of 18 fingers (W=5, L=1), ordered D AA BB BB AA AA BB BB AA D. Counting its 19 diffusion stripes from 0 at the west end, the A drains (``mirror``) are stripes 2, 8, 10 and 16 and the B drains (``out1``) are stripes 4, 6, 12 and 14, so both centroids fall on the centre stripe. The odd stripes and both end stripes are the tail. The end dummies have gate, source and drain on the tail, so LVS drops them. The device's ring is the pair's body tie and is strapped to the tail. The mirror units M3 and M4 stay single W=4 L=4 fingers, as in the schematic, drawn as mirror images with their drains on the inner side and a dummy tied to ``vss`` on each outer side. M5 is the same unit twice around a shared drain, and the tail unit MT and the second-stage unit M6 share a ring beside each other on ``vbp``.

Ports
~~~~~

Every port is a label on metal at the cell edge. Coordinates are from the cell's lower-left corner.

=========  ===================  =========  ==========================================
Port       Edge                 Layer      Position (um)
=========  ===================  =========  ==========================================
vin        west and east        metal 1    rail from y 25.5 to 26.7, x 0 to 57.5
vss        west, east, south    metal 1    rail from y 0 to 1.2, x 0 to 57.5
vbp        north                metal 3    x 27.85 to 28.15, at y 27.2
por_n      north                metal 3    x 2.75 to 3.05, at y 27.2
pg         north, west end      metal 3    x 1.57 to 1.87, at y 27.2
vref       west                 metal 2    y 11.03 to 11.33, at x 0
tap_rise   east                 metal 2    y 13.55 to 13.85, at x 57.5
tap_fall   east                 metal 2    y 12.35 to 12.65, at x 57.5
=========  ===================  =========  ==========================================

Trip bench
~~~~~~~~~~

``benches/pgcomp_trips.sp`` drives the comparator as the macro does. The core's own bias (the schematic netlist of ``gruldo_bias``) gives ``vbp`` and ``por_n``, and a copy of the ladder (the schematic netlist of ``gruldo_ladder``) gives the taps. ``vout`` comes through a res_high_po_5p73 of L=1 (about 190 Ohm) with the 100 pF cap_mim_m3_1 load, ``vref`` through 10 kOhm of res_high_po and 1 pF of cap_mim_m3_1, and ``pg`` drives 50 fF of cap_mim_m3_1. The supply ramps up in 10 us, and ``vout`` then sweeps from 1.25 V to 0.95 V and back at 1 mV/us. The bench refuses the run unless ``por_n`` and ``pg`` are high before the sweep, ``pg`` crosses half of ``vin`` on each sweep, and it stays put after each trip.

The bias sets the comparator's tail current as in the whole regulator. The tail current was read at each corner from a copy of the dc bench (50 uA) that saves the tail device's current, run by ``signoff sim`` on ``signoff/gruldo.toml``, and from a copy of the trip bench run with ``--schematic``. Neither copy is kept.

===========  =======================  =======================  ==================
Corner       Tail, whole regulator    Tail, trip bench (uA)    vbp, regulator /
             (uA)                                              bench (V)
===========  =======================  =======================  ==================
tt           0.995                    0.995                    0.6186 / 0.6184
ss_cold      0.762                    0.761                    0.3854 / 0.3853
ff_hot       1.374                    1.375                    0.8754 / 0.8752
===========  =======================  =======================  ==================

Trip points
~~~~~~~~~~~

The taps alone would trip at the ladder ratios, 24/40 of ``vout`` falling and 21/40 rising, which is 1.000 V and 1.143 V with ``vref`` at 0.600 V. The hysteresis current moves both trips inward, by about 10 mV falling and 14 mV rising.

=========  ==================  ==================  ==================  ==================
Corner     Fall, schematic     Fall, extracted     Rise, schematic     Rise, extracted
           (V)                 (V)                 (V)                 (V)
=========  ==================  ==================  ==================  ==================
tt         1.0109              1.0108              1.1292              1.1294
ss_cold    1.0139              1.0137              1.1257              1.1260
ff_hot     1.0101              1.0099              1.1298              1.1300
=========  ==================  ==================  ==================  ==================

The extracted figures are from ``signoff run signoff/pgcomp.toml`` and the schematic ones from ``signoff sim signoff/pgcomp.toml pgcomp_trips --corner tt,ss_cold,ff_hot --schematic``. The limits are a fall of at most 1.026 V (the level that a legal load step reaches, 1.176 V less 150 mV) and a rise from 1.00 V to 1.176 V. Extraction moves the trips by less than 0.3 mV. The extracted ``vtap`` carries 16.0 fF (5 fF estimated), ``out1`` 18.7 fF (3 fF), ``out2`` 10.3 fF (3 fF), ``pg_b`` 13.5 fF (3 fF) and ``pg`` 4.8 fF before the pin (10 fF), summed from ``signoff extract signoff/pgcomp.toml gruldo_pgcomp``. The tail carries 45.1 fF, most of it the pair's own n-well.

With 30 samples of mismatch at tt, on the extracted comparator, every sample meets both rows (``signoff sim signoff/pgcomp.toml pgcomp_trips --corner tt --samples 30 --out build/sim/pgcomp30``). The same 30 samples are the configuration's mismatch rows, so ``signoff run`` repeats them.

===============  ==========  ==========  ==========  ==============  ==================
Trip             Least (V)   Most (V)    Mean (V)    Sigma (mV)      Mean less and plus
                                                                     3 sigma (V)
===============  ==========  ==========  ==========  ==============  ==================
Fall             1.0029      1.0192      1.0107      4.20            0.9981 to 1.0233
Rise             1.1211      1.1392      1.1293      4.62            1.1154 to 1.1431
===============  ==========  ==========  ==========  ==============  ==================

The samples include the ladder's and the bias's mismatch. Over the same samples the ladder's ratio at ``tap_fall`` varies by 0.062% (sigma), about 0.6 mV of the fall's 4.2 mV, so most of the spread is the pair's (a copy of the trip bench that prints the ratio, not kept). The fall's 3 sigma of 12.6 mV is inside the 14 mV that the schematic's pair sizing allows.

Diffusion stress on the drawn pair
   Extraction leaves out ``sa`` and ``sb``, so one run gave each device its drawn values on a copy of the comparator's schematic netlist. Pair finger k (0 to 17 along the row) has sa = 0.29 + 1.29 k and sb = 0.29 + 1.29 (17 - k) um, every single-finger analog device 0.29 um on both sides, and each finger of M5 0.29 and 4.58 um. The trips moved as below (the trip bench at each corner, without mismatch).

   =========  =======================  =======================
   Corner     Fall, without / with     Rise, without / with
              sa and sb (V)            sa and sb (V)
   =========  =======================  =======================
   tt         1.0109 / 1.0113          1.1292 / 1.1330
   ss_cold    1.0137 / 1.0135          1.1257 / 1.1304
   ff_hot     1.0101 / 1.0107          1.1298 / 1.1330
   =========  =======================  =======================

   With only the pair's fingers given their values, both trips rise by about 2.3 mV at tt. The A device holds the two fingers next to the end dummies, whose 1.58 um of diffusion on the outer side makes them carry more than the inner fingers, so the pair has a systematic offset of about 1.3 mV at ``vtap``. The other devices' values move the fall down by about 1.8 mV and the rise up by about 1.4 mV, which widens the hysteresis, and M5's values alone change neither trip. Every figure stays inside the rows. A second dummy finger at each end of the pair would reduce the offset, and was not tried. signoff refuses a deck that places none of the configuration's cells, so the copy also placed an unused ``gruldo_pgcomp`` on the supply. The netlist copies are not kept.

The trip bench printed its figures before its checks
   The first version measured ``fall`` and ``rise`` under the names that the rows read, and ngspice's ``meas`` prints each result as it is found. A run that a later check refused would still have handed both figures to signoff. The measures now have names of their own (``fall_level``, ``rise_level``), and the bench prints ``fall`` and ``rise`` only after every check has passed.

Analog macro
------------

``gruldo_analog`` places the four drawn leaves and joins them, and every bench of the whole regulator simulates its flat extraction (``signoff/gruldo.toml`` lists it with its layout). The leaves stay listed with their own layouts too, so the model bench and the stress bench, which name leaves in ``cell``, get each leaf's own extraction. ``signoff run signoff/analog.toml`` checks the assembly alone: DRC, LVS against ``spice/gruldo_analog.spice`` over the leaves' LVS netlists, and the start-up on a 10 us ramp with 100 pF and 50 uA on ``vout``.

The core sits at the origin. The pass device is placed east of it so that its gate strap lines up with the core's gate exit, 3 um away, and the metal 1 gate strap runs between two ``vin`` shields carried over from the core to the pass device's own ``vin`` straps. The comparator and the ladder sit under the core, the ladder's taps facing the comparator's across a gap of 4.75 um, with a wiring channel of 6 um under the core for ``fb``, ``vbp``, ``por_n`` and the comparator's ``vin``. The ``vout`` pin is a block of metal 3 and 4 that continues the pass device's bus east, and the core's ``vout`` (Cc's top plates and the offset-mode switches) reaches it on metal 2 above the pass device. The ladder's top is its own metal 3 sense strap, 1 um wide, from the pin down the east side and along the channel. ``vss`` is a metal 1 bus under the comparator and the ladder, joined to the core's east riser. ``vref`` runs down the west side from the core to the comparator. The assembly covers 52,674 um2 (``signoff run signoff/analog.toml``), against 47,000 um2 estimated.

Straps, by hand
~~~~~~~~~~~~~~~

Extraction is capacitance only, so the resistance of the supply and output straps comes from the kit's sheet resistances (0.125 Ohm/sq on metal 1 and 2, 0.047 Ohm/sq on metal 3 and 4, from its tech LEF) and the drawn sizes.

==========================================  ================  ==========  ============
Path                                        Squares           Ohm         Drop (mV)
==========================================  ================  ==========  ============
``vout``, pass device's bus to its east     pass notes        0.064       0.32 at 5 mA
edge
``vout``, the pin block on metal 3 and 4,   0.8               0.019       0.09 at 5 mA
12 um into a 15.2 um bus
``vin``, pin over the pass device's bus     pass notes        0.047       0.24 at 5 mA
Ladder sense, metal 3 1 um wide             219               10.3        0.10 at 9.3 uA
Core ``vss`` riser (metal 2, 0.3 um) and    120 and 78        24.7        0.86 at 35 uA
bus (metal 1, 1 um) to the pin
Comparator ``vin``, metal 3 0.6 um          263               12.4        0.04 at 3 uA
==========================================  ================  ==========  ============

The load current never flows in ``vss``, which carries only the core's, the ladder's and the comparator's own current. The drop on the ``vout`` straps lies inside the loop, because the ladder senses at the pin, and the sense strap's own drop raises ``vout`` by 0.1 mV. The core's ground sits 0.9 mV above the pin in normal mode and about 5 mV above it with the offset-mode sink's 0.2 mA, which moves no input of the amplifier, whose pair compares ``vref`` with ``g1``.

Extracted gate across the assembly
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flat extraction of the assembly carries 79.7 fF on ``gate``, against 35 fF of estimates (15 fF in the core's schematic and 20 fF in the pass device's): 39.8 fF to ``vin``, 11.4 fF to ``vout``, 11.1 fF to ``vss``, 6.1 fF to ``d1``, 4.3 fF to ``c1``, 3.8 fF to ``vbp`` and 2.9 fF to ``s2``, summed from ``build/signoff/gruldo/netlists/gruldo_analog.spice``. The core alone carries 33 fF and the pass device alone 46 fF, so the strap between them adds under 1 fF. On the step bench the undershoot at ff_low_supply reads 126.7 mV on the extracted macro, against 122.4 mV with only the core extracted (``signoff sim signoff/gruldo.toml step --corner ff_low_supply --samples 0``).

The comparator's ``vss`` joint broke the wide-metal spacing rule
   A metal 1 block over the comparator's whole ``vss`` rail, joined to the bus under it, made one region over 3 um wide, which must keep 0.28 um from other metal 1 (m1.3ab, ten places inside the comparator). The rail and the bus are now joined by three strips 1 um wide, and the ladder's by three more.

A via2 on a metal 3 stub lost its enclosure
   The via2 that drops ``vbp`` onto the comparator's pin sat on a 0.3 um stub, which leaves 0.05 um of metal 3 where 0.065 um is needed (m3.4). The stub is 0.5 um wide above the comparator's edge.

The model's ladder fit stopped on the larger units
   With the 1.41 um units the ladder carries about four times its capacitance to the substrate, and its tap no longer looks like one pole up to 200 MHz (rms log error 0.053 to 0.077 against the bound of 0.05 at three corners). The tap is now fitted up to 50 MHz, ten times the loop's crossover and the same span as the amplifier's input path, and the bound is unchanged.

A bench could start with the controller released
   signoff renames inner nets only in a cell placed at the top of a deck, and ngspice only warns about an ``.ic`` on a missing node, so a bench that set ``pordly`` under a new level would start with the power-on delay charged. ``g1``, ``nres`` and ``pordly`` are now ports of ``gruldo_core`` and ``gruldo_analog``, and every bench that sets ``pordly`` stops with an error when it does not start under 50 mV (checked with a copy of the dc bench that set it to 1 V, which signoff reported as an ngspice error).

A controller flip-flop flipped in a quiet stretch of offset mode
   In one mismatch sample of the offset bench on the extracted macro (sample 14 at tt), the key was taken and ``offset_en`` rose, and 225 ns later it fell with no clock edge and no reset, so the bench stopped with "the key did not enter offset mode". ``vout`` was slewing quietly towards ``vref`` and ngspice had taken a 7 ns step, across which the flip-flop's state moved. The same deck with a 5 ns ceiling on the step holds offset mode, so the offset bench and the tester's sequence now cap the step at 5 ns, at no cost in run time (about 60 s a sample).

Supply ramp and dip
-------------------

These runs are at tt and are kept outside CI. The table is from the extracted analog macro with the power-up pulse in the bias (``make supply-ramp`` and ``make supply-dip``), and the paragraph under it from the first run on the schematic. ``make supply-ramp`` starts the regulator on a supply ramp of 1 ms from 0 V with a 24 kOhm load, because a current sink would pull ``vout`` below ground while the pass device is off. ``make supply-dip`` powers up on the 10 us ramp, then takes ``vin`` from 1.8 V to 1.2 V in 1 us, holds it for 20 us and brings it back in 1 us, at 50 uA and at 5 mA. Times in the dip are from the mid-point of each ``vin`` edge.

===========================================  =================  =================  =================
Figure                                       Ramp               Dip, 50 uA         Dip, 5 mA
===========================================  =================  =================  =================
``por_n`` rises                              652.7 us,          stays high         stays high
                                             ``vin`` 1.175 V
``pg`` rises                                 652.8 us,          stays high         stays high
                                             ``vin`` 1.175 V
``vout`` within 24 mV of 1.200 V             679.9 us,          at once            after 0.02 us
                                             ``vin`` 1.224 V
``vout`` lowest in the dip                                      1.165 V            1.000 V
``vout`` highest after the dip                                  1.207 V            1.227 V
``vout`` at the end                          1.198 V            1.198 V            1.197 V
``pg`` high with ``vout`` under 1.00 V       never              never              never
===========================================  =================  =================  =================

On the extracted macro the power-on reset ends 26 us later on the ramp, at 1.175 V of ``vin``. At 5 mA ``vout`` touches 1.00003 V in the dip, under the comparator's falling trip, but ``pg`` stays high because ``vout`` is back above the trip within the comparator's delay. After the dip ``vout`` peaks at 1.2268 V for a moment, 2.8 mV above the 24 mV window. The same dip at 5 mA without the power-up pulse (the design before it, rebuilt) reads the same figures, so the lower minimum against earlier runs (1.005 V) predates the pulse. On the schematic, ``vout`` stays under 0.37 V until ``vin`` reaches 1.117 V (620.8 us), where the bias starts and ``vout`` jumps to follow ``vin`` through the pass device. ``por_n`` rises 6 us later, with the core tracking ``vin`` in dropout, and ``pg`` rises with it because ``vout`` is already above the rising trip. The controller sees a clean reset. At 5 mA in the dip the pass device drops 0.18 V, ``vout`` sits at 1.017 V above the comparator's falling trip, and ``pg`` stays high.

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

Every row is met at every crossing, in the run of ``make crossings`` with the analog macro extracted and the controller from its cell netlist, without mismatch (run from a clean clone with an empty HOME, 430 s on 8 cores):

==================  ==============  ============  ==========  ============  ===========  ==================
Crossing            Bias / ready    PM 50 uA /    Undershoot  psrr 10 kHz   Offset mode  vout 50 uA / 5 mA
                    (us)            5 mA (deg)    (mV)        / 1 MHz (dB)  (mV)         (V)
==================  ==============  ============  ==========  ============  ===========  ==================
ss_cold_low_rc      15.2 / 19.9     68.7 / 83.5   85.5        42.3 / 21.7   0.34         1.196 / 1.195
ss_hot_low_supply   12.3 / 18.0     71.7 / 87.3   120.8       47.0 / 19.9   0.41         1.199 / 1.197
ff_hot_low_supply   12.0 / 15.4     65.2 / 84.5   121.6       46.0 / 21.7   0.08         1.200 / 1.196
ff_hot_high_rc      11.7 / 17.9     73.4 / 87.6   123.0       49.7 / 19.9   0.32         1.202 / 1.198
ff_cold_low_supply  14.1 / 17.8     70.7 / 84.4   85.0        43.8 / 21.6   0.09         1.196 / 1.195
==================  ==============  ============  ==========  ============  ===========  ==================

The overshoot reads 78 to 113 mV and the settling 0.43 to 0.73 us at the crossings. With only the core extracted the same runs gave undershoots of 81.6 to 119.8 mV and phase margins of at least 67.3 degrees, so the drawn pass device, ladder and comparator cost about 4 mV of undershoot and 2 degrees at 50 uA. The stretch row at 1 MHz reads 19.87 dB at ss_hot_low_supply and 19.86 dB at ff_hot_high_rc, just under its 20 dB.

The closest figures to the design targets are 42.3 dB of rejection at 10 kHz at ss_cold_low_rc and 65.2 degrees at ff_hot_low_supply and 50 uA. The nominal output stays within 5 mV of 1.200 V at every crossing, which leaves the mismatch its share of the 24 mV window. On the amplifier, pass device and switches as they were before the margins were widened, the same runs missed seven rows: 38.2 dB of rejection at ss_cold_low_rc, undershoots of 150.9 mV at ss_hot_low_supply and 152.8 mV at ff_hot_high_rc, offset-mode errors of 3.2 mV at ff_hot_low_supply and 7.7 mV at ff_hot_high_rc, and the stretch row at 1 MHz twice.

Trimmed reference
-----------------

``gruldo_ref`` is a current-mode bandgap in the manner of Banba. A unit pnp and 24 unit pnps (sky130_fd_pr__pnp_05v5_W3p40L3p40, repeated instances) carry equal currents, set by an lvt pair of W=20, L=10 that holds the two branch tops equal. R1 sits in series with the larger branch and R2 runs from each top to ground, all of them res_high_po_0p69 units of L=24. A third, cascoded copy of the branch current flows into R3 and a string of 75 units of L=2.5, whose 64 taps give 1.59 mV a code at ``vint``, 3.2 mV at ``vout``. The low three bits of the code are decoded one-hot onto the tap switches, and three levels of nfet switches pass the chosen tap to ``vint``. Only gates load ``vint``, so no switch carries current. The selector passes ``vint`` to the amplifier and the power-good comparator once ``ref_sel`` and the reference's own ``ready`` are both high, and the ``vref`` pin otherwise. The reference draws 3.76 uA at tt, 1.8 V, 27 C.

On the schematic, nominal devices, ``vint`` reads 0.5994 / 0.6000 / 0.5991 V at the mid code and 27 C at tt / ss_cold / ff_hot, and drifts by 1.41 / 1.39 / 1.44 mV from -20 to 100 C with its zero temperature coefficient near 45 C. Its rejection of ``vin`` at 10 kHz is 61 to 62 dB, and 30 mismatch samples at tt give a 3 sigma spread of 21.8 mV. These figures come from the benches ``ref_*`` of ``signoff/ref.toml``, run with ``signoff sim ... --schematic``.

Figures of the whole regulator on the internal reference, from ``signoff sim signoff/gruldo.toml trim`` with the analog macro extracted and the reference from its schematic, 30 samples at each locked corner (4.2 minutes on 8 cores, 31 minutes of CPU):

=========  ======================  ==========  ============================================
Corner     Untrimmed ``vout``,     Codes       Trimmed once at 27 C, worst
           mean and 3 sigma (V)    chosen      \|mean - 1.200 V\| + 3 sigma at -20 / 100 C
=========  ======================  ==========  ============================================
tt         1.1646 to 1.2403        25 to 42    8.7 / 6.6 mV
ss_cold    1.1623 to 1.2444        24 to 43    8.6 / 8.1 mV
ff_hot     1.1675 to 1.2368        25 to 41    8.2 / 7.5 mV
=========  ======================  ==========  ============================================

The worst reading of the four (two temperatures, two loads) is 8.7 mV against the 12 mV of the project's row. The untrimmed spread of 37 to 44 mV is wider than the 30 mV of the plan's budget, but every sample chose a code between 24 and 43, far from the ends.

The kit's ss models fail at W=0.42, L=20
   The ss nfet and pfet at W=0.42 and L=20 report a negative ``pclm``, and ngspice stops with NaN at every node (the error names the pnp). The models have no pfet_01v8_lvt bin beyond L=20 either ("could not find a valid modelname"). Devices of W=0.42 stay at L of 10 or less and are stacked, and longer lvt devices are written as stacks.

The trim switches set the supply rejection
   Rejection at ``vsel`` was 44 dB at 10 kHz. In a plain six-level tree of transmission gates, 63 switches are on, each with ``vin`` on a gate, and their gate coupling injected about 10 nA/V into the 600 kOhm tap string. Switches of nfet alone (the pfet halves stay off below 0.7 V and add only well coupling) gave 55 dB, and the one-hot first level, which leaves 15 switches on, gives 61 to 62 dB. A cascode gate referred to ground also moved the branch drains with the supply through the body effect, so it is now referred to ``vin``.

The Banba loop rang on start-up
   With only the mirror gates on its output, the loop had 26 to 38 degrees of phase margin. The path through the unit branch is positive feedback with a pole near the other branch's. A 9 pF lvt MOS capacitor from the mirror gates to ``vin`` gives 60 to 67 degrees, and keeps those gates on ``vin`` for supply rejection.

A strong start-up pull-down overshot the reference
   It drove ``vint`` to 1.4 V, and the ready delay then charged early and chattered. The start-up pull-down is now weak, a second one acts on the cascode gate of a dead core, and the ready delay charges 1.9 pF with 50 nA, so ``ready`` rises 2 to 6 us after ``vint`` has settled.

Power good rose on the unready reference
   On a 10 us ramp with ``ref_int`` high and the ``vref`` pin open, ``pg`` was high with ``vout`` under 1.00 V (``startup_ref`` at tt, ``pg_early`` 1). Until ``ready`` rises the selector passes the open pin, which sits near ground, so the comparator sees ``vout`` far above its trips. The controller now gates the comparator's output with ``ref_ready`` whenever ``ref_sel`` is high, drives the ``pg`` pin with the result, and synchronises that gated signal for the key. That alone left a pulse of about 60 ns on ``pg`` at 26.8 us, because the selector and the gate switched on the same ``ready`` edge and the comparator took that long to fall on the new reference. The selector now switches on the reference's internal ready, and the ``ready`` port follows it through a delay that only the rising edge sees (four W=0.42, L=10 nfets in series into 1.9 pF), so the pin is let through about 1 us after the switch. ``startup_ref`` then reads ``pg_early`` 0 and ready times of 28.2 to 30.5 us at the three corners (schematic reference, extracted analog macro).

The gated pin took the clock's output delay
   The path from the comparator through the gate to the ``pg`` pin has no clock, but the constraint file gave every output 20 ns of output delay, and the flow reported -10.76 ns of setup slack. The pin now has a 10 ns bound from ``pg`` and ``ref_ready`` and no output delay, and the flow's worst slacks are 8.42 ns setup and 0.156 ns hold, with no violation.

The first trim key overlapped the mode key
   16'h3C96 begins with the mode key's last four bits (0011), so a mode key cut after 12 bits and followed by a trim key matched the mode key early, and the other way round. The trim key is 16'h4CEC, which overlaps A5C3 in neither direction and is at least 6 bits from it and its one-bit shifts. The testbench sends every cut length from 1 to 15 both ways.

The state holder held the wrong node of a set flip-flop
   The old rule held the gate of the inverter that drives Q. In sky130_fd_sc_hd__dfstp_1, which now holds the code's top bit, that node is the input of an output buffer outside the storage loop, so the hold left the state unset. ``scripts/ctrl_state.py`` now steps back through inverters to a node on a feedback loop, keeps track of the polarity, and fails on any cell where none lies within three inverters.

splitnets broke the code bus into escaped ports
   ``splitnets -ports`` wrote each bit of ``trim`` as an escaped port of its own, which the testbench could not drive. Plain ``splitnets`` keeps the bus and writes the same SPICE port names. The controller grew from 38 to 94 cells (82 once the code shared the key register, below), and the flow's die grew from 60 to 72 um a side, where placement had raised its density target to 0.69.

An operating point of the whole macro costs 6 s
   Every operating point of the extracted macro needs dynamic gmin stepping, and so does every point of a DC sweep or a temperature step, even from the point before. With the controller held through 1 kOhm on its 36 storage elements, each operating point took about four times as long as without it, and a search with the controller took about 100 s of CPU a sample. The trim search and the trim steps now place the analog macro and the reference without the controller, with the code from bench sources through 1 kOhm, which is the only part the controller plays in an operating point.

A transient operating point read 0.849 V
   In one sample at ss_cold, with the controller held, the operating point at the mid code failed every stepping method, and ngspice fell back to a transient from rest, which settled with ``vout`` at 0.849 V. The search then chose code 46, and its check failed. The search now refuses any run in which an operating point falls back to a transient. Without the controller all 90 samples converged.

meas found nothing in a short window
   An ``avg`` measure over a window shorter than the transient's largest step fails with "out of interval". This was met in a first trim-steps bench that counted the code up in one transient, which also took 4 to 5 minutes a corner. The bench is now a DC sweep of the code.

Sixteen simulations filled the memory
   Each run of the whole macro takes about 1.3 GB. Four ``signoff sim`` commands side by side started 18 runs, and the kernel killed three of them. One ``signoff`` command runs about one simulation a core, so CI needs about 10 GB on 8 cores. Run one command at a time.

The whole regulator's benches ran three to ten times longer
   With the reference and the trim command in the macro, the step bench took 680 to 741 s a corner and the offset bench 963 s a sample, against 217 s and 242 s before. In copies of the step bench's deck at tt, cut to 14 us and run in plain ngspice with signoff's start-up file (analog macro extracted, reference from its schematic, controller from its cells), every variant took the same 2,866 time points and about 6,700 iterations, and the cost lay in each iteration: 7.1 ms without the reference and the command, 14.4 ms with the larger controller alone, and 18.4 ms with the reference as well. The controller had grown from 702 to 1,510 transistors, and the reference adds 224 transistors, 49 pnps and 371 resistor units. Each kit resistor unit also carries two models of its own, so the reference's units add about 5 s to the 4 s in which ngspice expands the rest of the netlist, in every run.

   The fixes, each checked at tt against the figures before it:

   - The trim code now shifts into the key register behind a marker bit, with one flag for the code phase, in place of a counter, an accepted flag and a code register of its own. The controller has 82 cells and 1,170 transistors (27 flip-flops and the strap latch), the testbench passes its 1,058 checks and the reset test has no unknown output, the flow gives 8.49 ns of setup and 0.165 ns of hold slack with no violation, and the fault ctrl_trim_reversed still fails 86 checks.
   - Every transient bench solves the matrix with KLU, which took the 14 us deck from 123 s to 100 s of analysis with the same waveform to 0.1 uV.
   - The benches without a clock (dc, step, line, iq, startup, startup_ref) integrate by Gear with steps of up to 20 ns (50 ns in dc). On the 14 us deck Gear reads an undershoot of 100.69 mV with 5 ns steps and 100.65 mV with 20 ns steps, where trapezoidal steps read 98.39 mV at 5 ns and 101.44 mV at 20 ns. The whole step bench at tt then takes 120 s and reads 100.23 mV, 89.5 mV of overshoot, 3.21 mV of settled error and 0.61 us of settling, against 98.4, 91.1, 3.2 and 0.60 before. The start-up bench at tt takes 164 s, against 466 s, and reads 11.69 and 16.42 us, against 11.68 and 16.41 us.
   - The benches with a clock keep trapezoidal steps of at most 5 ns. With Gear and steps of up to 20 ns, the offset bench at tt did not enter offset mode by key, and with Gear at 5 ns, or trapezoidal at 20 ns, it did (0.1615 mV in both), so the cause lies in Gear's longer steps across the clock edges and was not followed further.
   - The 30 mismatch samples of the locked offset row come from two operating points of one run (bench ``offset``): the controller is held in normal mode with its offset flip-flop following a node of the deck, which ``alter`` switches between the two. The bench stops if a test mode is set in the normal point, if offset mode is not set in the second, or if ``vout`` does not sit where each mode puts it. A sample takes about 20 s in place of 250 to 370 s, and the nominal reading at tt is 0.1676 mV against 0.1615 mV by key. The entry by key, the settling and ``pg`` in offset mode stay at every corner in the bench ``offset_key``, which is the former offset bench.
   - In some samples the offset-mode operating point fell through dynamic and true gmin stepping to source stepping and ran for more than 4 minutes. A shunt of 1 TOhm from every node to ground (``.options rshunt=1e12``) lets it converge by dynamic gmin stepping in 23 s, and 10 GOhm moved the reading by 0.2 uV. In the dc bench the same shunt took about a fifth off the run at tt and moved ``vout`` by 10 uV. In the trim search it saved no time and moved one sample's chosen code, so the search has none.

   - Every bench of the whole regulator sets ``set skywaterpdk`` (``[spice] init`` of ``signoff/gruldo.toml``, and the start-up files of the trim search and the model bench), ngspice's setting for the kit's model files, which skips checks while the netlist is expanded (a tenth off a dc run at tt, with the same ``vout``), and the dc bench goes to gmin stepping at once (``noopiter``), because its operating point never converges by plain Newton steps, which saves another tenth with the same ``vout``. The same option in the trim search saved nothing and changed one sample's reading at 100 C by about 1 mV, so the search has none.

   CI on a clean clone with an empty HOME on 8 cores, ``time bash .ci/run``: the first run with these fixes took 2021 s with 215.6 minutes of CPU (user and sys) and failed two rows, which the entries below mend. The next took 1711 s and 190.2 minutes and failed the trim rows at ss_cold (A ready clear, below). The one after took 1706 s and 189.2 minutes with SIGNOFF PASS for the whole regulator; in it the dc bench took 2,737 s of CPU for its 180 runs, the trim search 1,839 s for its 90, ``offset_key`` 1,225 s, the tester's sequence 606 s, start-up 519 s, the offset samples 518 s and the step bench 468 s. A dc run takes about 10 s alone and 15.2 s with seven others beside it, so CI now runs at most six simulations at a time. That run took 2194 s with 181.3 minutes of CPU and SIGNOFF PASS for the whole regulator: 8 minutes of CPU less, 8 minutes of wall time more, and still 1.3 minutes over the 180 of CPU, which stays open in ``signoff/pending``.

   Not done: ngspice's ``bypass`` option saved 4% and moved the undershoot by 0.5 mV, and was left out. The reference's resistor units cost about 5 s of every run's set-up, and fewer, longer units would change the heads' share of each resistor and the reference's temperature coefficient, so they stay.

The unused reference drew 3.8 uA
   With ``ref_int`` low the reference ran all the same, and the quiescent current at tt read 51.75 uA (a run of ``signoff run signoff/gruldo.toml`` stopped after its first benches) where the macro without the reference drew 48.0 uA. ``ref_sel`` low now holds the mirror gates at ``vin`` through a pfet, clamps the start-up's kick node to ground through a minimum nfet behind an inverter, so the start-up cannot pull the gates down. The quiescent current reads 48.19 uA with ``ref_int`` low and 51.74 uA with it high (``signoff sim signoff/gruldo.toml iq --corner tt --samples 0``, analog macro extracted, reference from its schematic). The four devices are in the schematic and not yet drawn.

The power-down pfet leaked into the mirror gates
   In CI's first run with the power-down, the trimmed output at ff_hot, 100 C and 5 mA read 1.1879 V at mean less 3 sigma, against 1.188 V, where it had read 7.5 mV from 1.200 V before. The pfet was W=0.42, L=0.15, which leaks about 3 nA at ff and 100 C with its gate at its source (a one-off ngspice run of the device alone), and that current into the high-impedance mirror gates moved the reference. At L=1 the same device leaks about 1 pA, and the four trimmed rows at ff_hot read 5.9 to 8.2 mV from 1.200 V again (``signoff sim signoff/gruldo.toml trim --corner ff_hot``).

A ready clear made the reference's operating points ambiguous
   An nfet of W=0.42, L=1 from the ready delay's node ``up`` to ground, on while the reference is off, was added so that ``ready`` would be low whenever the reference is off. In CI's next run, with the reference on, the trim steps at ss_cold read -1069 and +1050 mV, and four trim searches at ss_cold fell back to a transient operating point and were refused. In the DC sweep of the code, ``up`` sat at 0.07 to 0.28 V in place of 1.62 V at codes 23, 30, 33, 36 and 48, so ``ready`` was low and the selector passed the open pin. ``up`` is charged only by about 50 nA, and with the clear's junction on it the solver found it low at some points. Without the nfet the same sweep reads steps of 3.179 to 3.182 mV, so it was taken out. ``ready`` of a powered-down reference is therefore not defined, which matters only if ``ref_sel`` flips on its own (below).

The strap latch flipped as the power-on reset released
   In CI's first run with the power-down, the offset bench by key did not enter offset mode at ff_low_supply. ``ref_sel`` rose from 0 to 1 in the step in which ``por_n`` released the latch, with ``ref_int`` held at 0, and the unused reference's ``ready``, left high from the operating point, let the selector pass its dead output, so ``vout`` fell to 1.084 V and ``pg`` dropped. The same deck with Gear integration keeps ``ref_sel`` at 0 and ``vout`` at 1.2 V, so this was the trapezoidal ringing at the reset release that flipped the mode flip-flops before. ``offset_key`` now starts with the power-on delay charged and the controller set to normal mode by initial conditions on its storage nodes (``build/ctrl/start_normal.spice``, written by ``scripts/ctrl_state.py --ic``), so no reset release falls inside its transient, and it shifts the key from 0.5 us in place of 10 us and reads offset mode from 5.5 to 7.5 us, where at ss_cold ``atest`` has been within 2 uV of its final level since 4.5 us. It stops if the reset is not released or a test mode is set at the start. It reads 0.1676 mV at tt and 0.1411 mV at ff_low_supply. With steps of up to 20 ns in place of 5 ns, it again did not enter offset mode, at tt and at ff_low_supply, so the 5 ns cap stays, and the clocked stretch and offset mode set the step, so the time saved is that of the shorter run. The other transient benches still start from a discharged power-on delay, as the start-up and the tester's sequence do on silicon.

The reference is drawn in part
   ``layout/gruldo_ref.tcl`` places the 7 by 7 pnp array (the unit at the centre, the 24 around it, a ring of 24 dummies), two rows of 147 L=24 resistor units with R1, R2A, R2B and R3 spread evenly and mirrored about each row's centre with end dummies, the trim string with its 64 tap switches, and the branch current sources in two columns ``D A B O O B A D`` and ``D O A B S B A O``. The cell is DRC clean in KLayout and in Magic's full rules. The amplifier, cascodes, decoder, tap tree, start-up, ready and selector devices, the n-well ties and the ports are not drawn yet, so LVS, extraction and the reference's own row stay open in ``signoff/pending``. The dummies are in the schematic too (``QD``, ``RD``, ``RDT``, ``MPD``), each with every terminal on one rail.

   Two layout faults were met and mended. A metal 2 or metal 3 strap that ends flush with a via2 fails Magic's full rules (met3.4 and via2.4a), so the script's vias paint their own pads and straps run 0.3 um past each via's centre. A lone via2 pad of 0.34 by 0.34 um fails the 0.24 um2 minimum area of metal 3 in both decks, so a stub needs a strap of at least 0.8 um. The kit's MOSFET procedure draws its guard ring on local interconnect only, so a pfet's n-well reaches ``vin`` only through a contact and a metal 1 tie drawn by the script.

Not run yet
   The crossings of ``make crossings`` were not rerun with the reference in the macro, and no crossing bench runs on the internal reference. The full search by key is not built yet and stands in ``signoff/pending``. ``make trim-plot`` draws ``vout`` against temperature before and after trim for ten samples at tt (datasheet, Plots); its worst trimmed sample lies 7.4 mV from 1.200 V.

Power good rose and the reset did not fire after a short power-down
   The bench ``power_cycle`` starts the whole regulator on a 10 us ramp, takes ``vin`` to 0 V in 1 us at 40 us, holds it off for 20 us, 200 us or 2 ms, and brings it back in 10 us, with a 24 kOhm load, ``rst_n`` tied to ``vin`` and the analog macro extracted. Before the repair (``signoff sim signoff/gruldo.toml power_cycle``) ``pg`` was high with ``vout`` under 1.00 V after the return for 3.93 / 3.39 / 0.03 us at tt (20 us / 200 us / 2 ms off), 8.70 / 4.76 / 3.65 us at ss_cold, 1.39 / 0 / 0 us at ff_hot and 1.70 / 0.36 / 0 us at ff_low_supply. At ss_cold with 20 us off ``por_n`` followed ``vin`` up and the reset never fired. In the other runs it fired for 5.3 to 8.5 us, but only once ``vin`` was near its full level, after ``pg`` had risen. The restart was ready 12.3 to 17.4 us after the return.

   Cause, from the inner nodes of the ss_cold run with 20 us off: nothing empties the delay capacitor when ``vin`` goes away, so ``pordly`` keeps 0.09 to 0.58 V (the drain junction of the delay pfet clamps it a diode drop above the falling ``vin``), and the first reset inverter reads it as high. Nodes that were high before the power-down (``por_n``, ``cmp``, ``pg``) keep 0.2 to 0.45 V the same way, and light nodes are lifted further by the ramp through their junctions to the n-well, so ``pg_b`` is pulled low and ``pg`` follows ``vin`` from about 0.8 V. ``vgn`` keeps 0.13 to 0.28 V and is lifted to 0.41 to 0.48 V through the gates of the start-up pull chain, which hold the channel side at ``vin``; that runs the start-up's sense nfet enough to hold ``start`` low, so at ss_cold the core is kicked only 14 us after the return.

   Attempts, each with devices added by hand to the extracted analog macro and run at the four corners with 20 us off (figures: early ``pg`` in us at ss_cold / tt / ff_hot / ff_low_supply):

   - An nfet emptying ``pordly`` while ``start`` is high, with the pull-ups of ``por_n`` and of ``pg`` fed through pfets on ``vbp``, so that neither rises without the bias: 9.30 / 3.88 / 0 / 0. ``start`` stays low while ``vgn`` is lifted, and ``pg`` is lifted through its coupling to ``por_n``.
   - As the first, with the start-up's sense nfet cut to W=0.42: 7.73 / 4.30 / 0 / 0.
   - As the first, with the start-up chain's gates on ``vss``: 3.58 / 3.64 / 0 / 0. ``vgn`` is still lifted to 0.39 V by its other junctions, and ``start`` rises only at 1.3 V.
   - A first inverter with two lvt nfets in series and a pull-up on ``por_n``, so that ``pordly`` must pass two thresholds: 9.29 / 3.95 / 0 / 0. The residual ``pordly`` still turns the lvt pair on.
   - A power-up pulse: a 0.1 pF cap_mim_m3_1 (W=L=7) from ``vin`` to a node ``pup``, an nfet W=0.42, L=0.5 from ``pup`` to ``vss`` with its gate on ``vss`` (it clamps ``pup`` near -0.2 V when ``vin`` falls, so the pulse re-arms in the off time), a bleed nfet W=0.42, L=1 on ``vgn`` (about 80 nA once the core runs), and on ``pup`` an nfet W=0.42, L=1 that empties ``pordly``, one W=1, L=0.15 that pulls ``por_n`` low and one W=1, L=0.15 on ``pg``. The ramp lifts ``pup`` with ``vin`` (1.25 V at ss_cold) until the core runs, so the reset holds and ``pg`` stays low whatever the inner nodes kept: 0 / 0 / 0 / 0. Without the nfet on ``pg`` it read 0 us as well in all 12 runs, with resets of 9.1 to 19.0 us, because ``por_n`` low holds ``pg_b`` high.

   The repair is the power-up pulse without the nfet on ``pg``, drawn in ``gruldo_bias`` with ``pup`` internal to the cell, so no port changes. Drawn and extracted, with the ``por_n`` pull-down still W=1, it read 0.28 us of early ``pg`` at ss_cold with 20 us off. The drawn ``pup`` carries about 11 fF of wiring, and after only 20 us off it starts the ramp from -0.2 V, so at 0.8 V of ``vin`` it is still below the nfet's threshold. A pull-down of W=8 read 0 us, but ``pg`` reached 0.44 of ``vin`` on the way. The pull-down is now an nfet_01v8_lvt of W=4, L=0.15, which leaks 45 pA at tt and 6.6 nA at ff and 100 C with 1.98 V across it (a one-off ngspice run of the device alone).

   As drawn (``signoff run signoff/gruldo.toml`` in CI, extracted analog macro), ``pg`` is never high with ``vout`` under 1.00 V in the 12 runs. At ss_cold with 20 us off it reaches 0.34 of ``vin`` and ``por_n`` 0.12 of ``vin`` while ``vout`` is under 1.00 V, and in the other 11 runs neither passes 0.01 of ``vin``. The reset is asserted for 9.2 to 19.2 us above 1.2 V of ``vin`` and the output is ready 15.3 to 26.6 us after the return, worst at ss_cold with 20 us off. From a discharged start (the bench ``startup`` in the same run) the bias is ready at the same times as before and ``pg`` is never early, but the regulator is ready 1.3 to 2.6 us later (18.1 / 25.0 / 16.3 / 18.3 us at tt / ss_cold / ff_hot / ff_low_supply), because the pulse holds the reset until the bleed has emptied ``pup``. The quiescent current at tt stays 48.2 uA.

   A 1 ms ramp back after 20 us off, run once at tt and ss_cold with the bench's deck edited by hand, still lifts ``pup`` to 0.69 and 0.85 V, because the clamp and the bleed barely conduct before the core runs. ``por_n`` stays low from 0.8 V of ``vin`` until the core has started, at 1.2 to 1.4 V of ``vin``, and ``pg`` is never high with ``vout`` under 1.00 V. On that ramp the reset ends as ``vin`` passes 1.2 V at tt and lasts 67 us above it at ss_cold.

   The bench takes steps of at most 1 us, so that the 2 ms off time stays short. At tt and ss_cold, with each off time, steps of at most 200 ns read the same 0 us of early ``pg``, resets within 0.08 us and restarts within 0.03 us. With 1 us steps the 20 us and 200 us runs take 98 to 124 s of CPU each and the 2 ms runs 172 to 176 s. With 200 ns steps, before the repair, the 12 runs took 50.9 CPU-minutes side by side on 8 cores.

The first drawn por_n pull-down left a finger's gate open
   A W=8 pull-down drawn as one device of two fingers (W=4, L=0.15 each, flag double in ``layout/gruldo_core.tcl``) failed the core's LVS with one gate net unmatched. The kit's generator places the gate contacts of such short fingers on alternate sides, so the strap on one side reached only one finger. It was then drawn as two single fingers sharing the ``por_n`` stripe, which passed, and the pull-down is now one lvt finger of W=4 (see the entry above).

The stress bench refused the core's low-threshold nfet
   In the first clean-clone CI run with the power-up pulse, the rows stress_shift_50u and stress_shift_5m gave no value: ``scripts/stress.py`` stopped on "device msubckt sky130_fd_pr__nfet_01v8_lvt is not handled" in the core's ``.ext``. Its list of MOSFET models now holds that device, and at tt the rows read 0.07 and 0.06 mV again (``signoff sim signoff/gruldo.toml stress --corner tt``).
