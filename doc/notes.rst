Design notes
============

These notes keep each design failure met so far, with its cause and its fix, and the runs that decided the loop. Every figure is from the schematic at tt, 1.8 V, 27 C unless it says otherwise. Figures of the final circuit come from ``signoff sim signoff/gruldo.toml BENCH`` or from ``make loop-probe``. Figures of earlier versions come from block decks run outside CI, which are not kept.

Loop compensation
-----------------

The Cc local loop oscillated at 5 mA
   The first circuit rang at about 2.5 MHz and never settled once the load reached 5 mA. Cc, the upper mirror device and the pass device form a local loop of their own. Its two non-dominant poles have a natural frequency of sqrt(gm_pass gm_upper / (C_gate C_load)) and a damping of about 0.05 at 5 mA, where the pass gm is near 27 mS and the upper device carries 7 uA. The local loop crossed 0 dB at 44 MHz with -9 degrees of margin. The fix is a damping network from the gate, 7 kOhm of res_high_po in series with a cap_mim_m3_1, which turns the gate into a resistance at the local loop's crossover.

Damping to vin cost 100 mV of undershoot
   With the damping capacitor (1.3 pF) returned to ``vin``, the gate had to move 1.5 pF by 0.43 V on a load step, and Cc could only lend about Cc times dV/dt to do it. Undershoot was 222 to 226 mV. The capacitor now returns to ``vout`` (0.8 pF), where a falling ``vout`` pulls the gate down through it. Undershoot fell to 121 mV at tt. A smaller damping capacitor to ``vout`` gives less undershoot again (see the table below), and 0.4 pF is kept.

Phase margin at 50 uA with a 240 kOhm ladder
   With the 240 kOhm ladder, the 60 kOhm tap and the gate capacitance of the pair (about 0.5 pF with the switch junctions) made a pole near 4.4 MHz, and the loop bench read 38 degrees at 50 uA. The ladder is now 120 kOhm (10 uA), which moves the tap pole to about 9 MHz and gave 46 degrees. Cc of 2.8 pF with a 12 uA tail then gave 54 degrees at 50 uA, 44 dB of rejection at 10 kHz and a crossover of 1.6 MHz, with the W=240 pass device. The ladder current is 5 uA over its budget line, and the quiescent current is 46 uA against the 60 uA limit.

Loop bench against the normal-mode loop
   ``make loop-probe`` breaks the normal-mode loop between the ladder tap and the tap switch and measures the return ratio by Middlebrook's voltage and current injection (``benches/loop_probe.sp``). At tt it gives 63.3 degrees at 50 uA (crossover 1.84 MHz) and 88.3 degrees at 5 mA (1.86 MHz). The loop bench, with the tap on its dummy, gives 53.4 and 78.1 degrees (``signoff sim signoff/gruldo.toml loop --corner tt``). It reads about 10 degrees low, so the phase_margin row errs on the safe side. On an earlier circuit (W=240 pass device), voltage injection alone agreed with the double injection within 2 degrees. The dummy was first a full copy of the input device with its channel fully inverted, which holds 1.5 times the gate capacitance of the input device in saturation. At 2/3 width it gained 2.3 degrees. The rest of the difference was not traced.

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

   The last circuit is the one kept, and CI meets both rows with it at every corner. The margins are small (0.5 dB and 1.7 mV), and the phase margin at ff_hot and 50 uA is 47.8 degrees. A lower amplifier floor, so that the gate can sit lower at ss_cold, would buy rejection without gate charge.

Amplifier and bias
------------------

A pfet_01v8 pair had no tail headroom at ss_cold
   With plain pfet_01v8 devices the pair needed about 1.0 V from source to gate at ss, -20 C, so the tail sat at 1.608 V on a 1.62 V supply and ``vout`` read 1.163 V. The pair is now pfet_01v8_lvt with its body on the tail, which leaves 0.39 V of tail headroom there. The power-good comparator's pair was changed for the same reason.

The power-good comparator kicked the tap
   A 0.8 pF filter capacitor on the selected tap kicked ``fb`` by 31 mV at every ``pg`` edge. It was removed, and the kick is now 3 to 6 mV. A falling ``por_n`` while ``vout`` is in regulation still kicks ``fb`` by about 31 mV for 50 ns, which was not traced.

The power-on reset follows the core only on fast ramps
   ``por_n`` rises 3 to 8 us after the core current settles on the 10 us ramp. On a 1 ms ramp it rises when ``vin`` reaches 1.0 to 1.24 V, before the core has settled. The controller still sees a clean reset. A supply-level gate on the delay capacitor would fix it.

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

Comparisons in ngspice scripts
   ``let x = a > b`` writes to a file in ngspice's control language rather than comparing. The benches use ``gt`` and ``lt``.
