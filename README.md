# Gruldo

Gruldo is a capacitor-less low-dropout regulator hard macro for the always-on domain on SKY130. It takes 1.62 to 1.98 V on `vin` and holds `vout` at 1.200 V for loads from 50 uA to 5 mA with only a 100 pF cap_mim_m3_1 on the output, from -20 to 100 C. The error amplifier is compensated indirectly: the compensation capacitor runs from `vout` into the output-side split node of a split-length nfet mirror load. A serial key puts the macro into offset, loop-gain and leakage test modes.

## Block diagram

```
 ┌─ gruldo_analog, drawn ─────────────────────────────────────────────────────┐
 │ ┌─ gruldo_core ──────────────────────────┐        ┌─ gruldo_pass ─┐         │
 │ │ bias ── error amplifier ──────── gate ─┼────────┤ pass pfet     ├─┬──────┼──► vout
 │ │ (por_n)  pair, folded split mirror     │   vin  └───────────────┘ │      │    100 pF, load
 │ │          ◄── Cc ──────────────── vout ─┼──────────────────────────┤      │
 │ │ test switches (tap dummy) ◄──── fb ────┼──┐  ┌─ gruldo_ladder ─┐  │sense │
 │ └──▲──────────────────── por_n, vbp ─────┘  └──┤ fb, taps        ├──┘      │
 │    │ enables           ┌─ gruldo_pgcomp ─┐    └────┬────────────┘         │
 │    │                   │ power good      │◄── taps ┘                       │
 │    │                   └────────┬────────┘                                 │
 └────┼────────────────────────────┼──────────────────────────────────────────┘
      │                            ▼ pg
 test controller (cell netlist) ◄── tck, tdi, rst_n, pg
```

The bias, error amplifier and test switches form the drawn core, and the pass device, the feedback ladder and the power-good comparator are drawn cells of their own. `gruldo_analog` places and joins the four. The test controller is synthesised to sky130_fd_sc_hd cells and simulated from their SPICE, and it is not drawn into the macro yet.

An on-chip 0.600 V reference, `gruldo_ref`, can stand in for the `vref` pin. It is a current-mode bandgap on the kit's vertical pnp with a 6-bit trim of 3.2 mV a code at `vout`. The strap pin `ref_int` chooses it at reset, and a trim command on the serial interface loads its code. With the strap low the reference is powered down. The macro places it beside `gruldo_analog` and simulates it from its schematic, because it is drawn only in part so far.

| Port | Direction | Description |
|---|---|---|
| vin | supply | 1.62 to 1.98 V |
| vss | ground | |
| vout | output | 1.200 V, 50 uA to 5 mA, 100 pF on-chip load |
| vref | input | 0.600 V reference, drives a gate only, may be left open with `ref_int` high |
| pg | output | power good, rising at 1.126 to 1.130 V and falling at 1.010 to 1.014 V of `vout` (inside 1.14 and 1.00 V), low while `por_n` is low, and held low on the internal reference until it is ready |
| atest | analog | test pin, `vout` in offset mode (where the macro also sinks about 0.2 mA from `vout`), loop input in loop-gain mode |
| tck, tdi, rst_n | input | test clock, serial key (A5C3 for the modes, 4CEC and six code bits for the trim, MSB first), controller reset (active low, may be left high) |
| ref_int | input | strap, tied to `vin` for the internal reference or to `vss` for the `vref` pin, sampled while the controller is in reset |

## Departures from the specification

The input pair of the error amplifier, and the pair of the power-good comparator, are pfet_01v8_lvt with their bodies on the tail, where the specification names pfet_01v8. A plain pfet_01v8 pair (W=40, L=1.5) needs 1.16 V from source to gate at ss, -20 C and 6 uA, so its tail would sit at 1.76 V, above the 1.62 V supply, and no size rescues it (W=200, L=4 still needs 1.14 V). The lvt pair leaves 0.39 V of tail headroom at that corner.

## Results

Every figure below comes from the run `signoff run signoff/gruldo.toml` of CI, with the analog macro (core, pass device, ladder and power-good comparator) simulated from the flat extraction of `gruldo_analog` (capacitance only) and the controller at transistor level from the kit's cell SPICE. ff_low_supply is a corner of the project's own (ff, 1.62 V, 100 C, resistors and capacitors high), at which every row runs. The model rows compare `model/gruldo.va`, fitted at each corner from block runs of the extracted core, pass device and ladder, with those transistors on the same load step.

| Row | Limit | tt | ss_cold | ff_hot | ff_low_supply |
|---|---|---|---|---|---|
| Output, mean minus and plus 3 sigma of 30 samples, worst load (V) | 1.176 to 1.224 | 1.187 to 1.208 | 1.186 to 1.207 | 1.188 to 1.212 | |
| Phase margin, loop bench, 50 uA / 5 mA (deg) | at least 45 | 71.6 / 86.1 | 76.5 / 86.8 | 66.1 / 84.3 | 73.1 / 87.4 |
| Undershoot, 50 uA to 5 mA in 100 ns (mV) | at most 150 | 100.8 | 87.1 | 117.3 | 125.3 |
| Overshoot, 5 mA to 50 uA in 100 ns (mV), own row | at most 150 | 89.5 | 86.1 | 102.1 | 113.8 |
| Settling within 2 mV after a step (us), own row | at most 5 | 0.61 | 0.66 | 0.42 | 0.60 |
| Line, 1.98 V to 1.62 V at 5 mA (mV) | at most 12 | | 1.3 | | |
| Supply rejection at 10 kHz, 5 mA (dB) | at least 40 | 48.5 | 44.5 | 49.6 | 47.1 |
| Supply rejection at 1 MHz, 5 mA (dB), stretch | at least 20 | 21.4 | 19.6 | 22.6 | 19.1 |
| Quiescent current, 50 uA load (uA) | at most 60 | 48.2 | | | |
| Offset-mode reading less normal offset, 30 samples, two operating points each (mV) | at most 1 | 0.18 | | | |
| Offset-mode reading less normal offset, nominal, by key (mV) | at most 1 | 0.17 | 0.36 | 0.36 | 0.14 |
| Settled error stepping loads (mV) | at most 24 | 3.2 | 4.3 | 2.6 | 3.4 |
| Bias ready from the start of the ramp (us) | at most 20 | 11.7 | 15.9 | 11.1 | 11.3 |
| Regulator ready from the start of the ramp (us) | at most 50 | 18.1 | 25.0 | 16.3 | 18.3 |
| Output shift with the core's drawn sa and sb, 50 uA / 5 mA (mV), own row | at most 1 | 0.07 / 0.06 | | | |
| Undershoot, model / transistors of the model bench (mV) | model at most 80, stretch | 105.6 / 101.5 | 95.1 / 91.1 | 125.9 / 121.9 | 130.9 / 127.4 |
| Model against transistors on undershoot (%) | at most 20 | 4.0 | 4.3 | 3.2 | 2.7 |

Power good stays high through every step, is never high with `vout` under 1.00 V during a start-up from a discharged state or after a power-down of 20 us to 2 ms, and drops in offset mode, at every corner. Every row of the specification is met at each corner where it holds. The stretch rows are missed where shown and gate nothing. The output error is 14.4 mV at worst (ss_cold), within the 20 mV design target. It read 20.7 mV before the power-up pulse was added, because the added devices change the mismatch samples that are drawn. The undershoot at ff_low_supply is 125.3 mV against the 140 mV target. After a power-down and a 10 us ramp back, the power-on reset fires again for at least 9.2 us, so `rst_n` can be tied to `vin` (rows `cycle_pg_gated`, `cycle_reset` and `cycle_ready`; design notes, Power good rose and the reset did not fire after a short power-down). One more row of the project's own is open: the pass device's drive with its gate at 0.5 V is 3.95 mA at ss_cold against 5 mA (see below).

| Controller and tester's sequence | Limit | Figure |
|---|---|---|
| Testbench failures, RTL and netlist (`ctrl_bench`) | 0 | 0 (529 checks in each view) |
| Unknown outputs after reset, RTL and netlist (`ctrl_reset`) | 0 | 0 |
| Worst setup / hold slack, slow and fast, 5% derate (ns) | at least 0 | 8.49 / 0.165 |
| Routing and design-rule violations after the stock flow | 0 | 0 |
| Offset mode by key, vout less vref / atest less vout (mV) | 12 / 1 | 1.04 / 0.11 |
| Loop-gain mode by key, g1 less atest / g1 apart from the tap (mV) | 1 / at least 12 | 0.001 / 322 |
| Leakage mode by key, gate below vin / vout at the end (mV) | 150 / 1000 | 37 / 608 |
| Normal again by key, vout less 1.200 V (mV), pg high | 24, 1 | 1.95, 1 |

| Internal reference (`ref_int` high, `vref` pin open), own rows | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Trimmed once at 27 C, `vout` at -20 and 100 C, 50 uA and 5 mA, mean and 3 sigma of 30 samples (V) | 1.188 to 1.212 | 1.1904 to 1.2055 | 1.1897 to 1.2062 | 1.1907 to 1.2072 |
| Untrimmed at the mid code, 27 C, mean and 3 sigma (V), printed | | 1.1578 to 1.2359 | 1.1546 to 1.2397 | 1.1615 to 1.2325 |
| Codes chosen, none at an end | 0 at an end | 26 to 42 | 25 to 43 | 27 to 41 |
| Trim step at `vout`, every code (mV) | 1 to 5 | 3.175 to 3.178 | 3.179 to 3.182 | 3.121 to 3.141 |
| Supply rejection at 10 kHz, 5 mA (dB) | at least 40 | 49.4 | 45.4 | 50.5 |
| Start-up on a 10 us ramp to `vout` within 24 mV with `pg` high (us) | at most 50 | 28.2 | 30.5 | 28.8 |
| Quiescent current, 50 uA load (uA) | at most 60 | 51.7 | | |
| Trim command by key, step / glitch (mV) | 1 to 5 / at most 10 | 3.14 / 1.98 | | |

These rows come from the same run. The controller's rows come from Icarus and the stock OpenROAD flow, the sequence rows from the whole regulator at tt, with the analog macro extracted and the controller at transistor level, and the internal reference's rows from the whole regulator with the reference from its schematic (the trim search and trim steps hold the code from bench sources, without the controller). The datasheet, `doc/datasheet.rst`, lists every figure with its view and the run that made it.

Each drawn cell passes its own run with no DRC error in the kit's KLayout deck or in Magic's rules and an LVS match, with its own rows on the extracted cell:

| Cell | Run | Area (um2) | Own rows, extracted |
|---|---|---|---|
| `gruldo_core` | `signoff run signoff/core.toml` | 28,372 | bias ready 11.0 to 15.8 us on a 10 us ramp (at most 20) |
| `gruldo_pass` | `signoff run signoff/pass.toml` | 2,431 | drive with the gate at 0.5 V, 19.9 / 3.95 / 44.2 mA at tt / ss_cold / ff_hot (at least 5, open at ss_cold) |
| `gruldo_ladder` | `signoff run signoff/ladder.toml` | 1,492 | set point 1.1962 to 1.2043 V, mean and 3 sigma of 30 samples (1.195 to 1.205) |
| `gruldo_pgcomp` | `signoff run signoff/pgcomp.toml` | 1,564 | falling trip 1.010 to 1.014 V (at most 1.026), rising 1.126 to 1.130 V (1.00 to 1.176), also with 30 samples |
| `gruldo_analog` | `signoff run signoff/analog.toml` | 52,674 | bias ready 11.7 / 15.9 / 11.1 us and regulator ready 18.1 / 25.0 / 16.3 us on a 10 us ramp |

The pass device was sized at ss, 1.62 V, 100 C, but it is weakest at ss_cold, where 5 mA takes its gate to 0.468 V. That is still 0.17 V above the amplifier's floor, so the regulator holds every row there, and the two wider devices that were tried cost more than they bought (design notes, Pass device and ladder layout).

![The drawn analog macro](doc/analog_layout.png)

The picture is made by `make analog-plot` from the GDS that `make all` draws, and `make core-plot` draws the core alone in `doc/core_layout.png`.

![vout stepping loads at tt](doc/step_tt.png)

The plot is made by `make step-plot` at tt, with the analog macro extracted.

![vout and the gate on the load step at tt, model against transistors](doc/step_model_tt.png)

The plot is made by `make model-plot` from the model bench at tt, on the extracted core, pass device and ladder.

## Commands

You need the SKY130 PDK in `$PDK_ROOT`, ngspice, xschem, Yosys with read_slang, Magic, Netgen, KLayout with its Python module, OpenVAF, Icarus Verilog, OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

To run the main job, the whole regulator stepping loads at tt with a plot of `vout` in `doc/step_tt.png`:

```
make step-plot
```

To run the tests:

```
make test
```

`make all` builds the xschem netlists, draws each drawn cell in Magic (`build/layout/CELL`), writes their netlists for LVS and the core's for schematic runs, synthesises the controller with Yosys and converts it to transistor SPICE, and compiles the model with OpenVAF. `signoff run signoff/core.toml`, `pass.toml`, `ladder.toml`, `pgcomp.toml` and `analog.toml` check each drawn cell alone (DRC, LVS, extraction and its own rows), and `signoff run signoff/gruldo.toml` runs every bench of the whole regulator at every corner on the extracted analog macro. `bash .ci/run` does all of this from a clean build, as CI does. The last whole run of `.ci/run` from a clean clone with an empty HOME on 8 cores, with at most six simulations at a time, took 2756 s (45.9 minutes) of wall time and 223.5 minutes of CPU (user 216.6 plus sys 6.9 minutes of `time bash .ci/run`). The run before it, on the same circuits, took 2544 s and 214.9 minutes. That is over the 180 minutes of CPU that CI allows, and over the 30 minutes of wall time that the reference's plan asks for, so the time stays open in `signoff/pending` (design notes, The whole regulator's benches ran three to ten times longer). CI's own machine took 2999 s for the landing before the reference returned.

These runs are kept outside CI, or repeat a part of it, and their results are in the design notes:

| Target | What it runs |
|---|---|
| `make crossings` | the shortest bench of each block at five crossings beyond the CI corners, with a table in `build/crossings/table.rst` |
| `make supply-ramp`, `make supply-dip` | start-up on a 1 ms ramp, and a dip of `vin` to 1.2 V for 20 us, at tt |
| `make loop-probe` | a Middlebrook probe in the normal-mode loop, to compare with the loop bench |
| `make core-plot`, `make analog-plot` | the pictures of the drawn core and of the analog macro in `doc/` |
| `make model-plot` | the model bench at tt, with `vout` and the gate on the load step, model against transistors, in `doc/step_model_tt.png` |
| `make startup-plot`, `make loop-plot`, `make psrr-plot` | start-up, loop gain at 50 uA and 5 mA, and supply rejection at tt on the extracted analog macro, plotted in `doc/` |
| `make trim-plot` | the trim search with `vout` read from -20 to 100 C at the mid code and the chosen code, ten samples at tt, plotted in `doc/trim_tt.png` |
| `make datasheet` | fills the tables of `doc/datasheet.rst` from `build/signoff` after a sign-off run of every configuration |
| `make ctrl-bench`, `make ctrl-reset` | the controller's testbench and reset test in Icarus, on the RTL and on the synthesised netlist |
| `make ctrl-flow` | the stock OpenROAD flow on the controller at the slow and fast corners with a 5% derate, in `build/ctrl/flow` |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: bias, error amplifier, test switches, pass device, ladder, power-good comparator |
| spice | hand-written levels above them: `gruldo_core`, `gruldo_analog` and the macro `gruldo` |
| layout | one Magic Tcl script for each drawn cell: the core, pass device, ladder, comparator and the analog macro |
| rtl, synth | the test controller and its Yosys script |
| model | the Verilog-A model of the regulator |
| flow | the controller's OpenROAD configuration, constraints and slack report |
| benches | ngspice testbenches, one per bench of the sign-off configurations, the crossing, supply and loop-probe benches, the model's block runs (`benches/model`), the diffusion-stress run (`benches/stress`) and the controller's SystemVerilog testbenches (`benches/ctrl`) |
| signoff | the configurations of the whole regulator and of each drawn cell, the locked limits, the pending list, and the crossing corners |
| scripts | the controller's SPICE converter, state holder, Icarus runner and flow script, the model's fits, the diffusion-stress bench, the start-up, supply-event and crossing measurements, the readers of signoff's tables, the datasheet tables and the plots |
| tests | pytest tests, their inputs in `tests/cases`, and planted faults in `tests/faults` |
| doc | datasheet, design review, design notes and plots |
