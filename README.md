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

| Port | Direction | Description |
|---|---|---|
| vin | supply | 1.62 to 1.98 V |
| vss | ground | |
| vout | output | 1.200 V, 50 uA to 5 mA, 100 pF on-chip load |
| vref | input | 0.600 V reference, drives a gate only |
| pg | output | power good, rising at 1.126 to 1.130 V and falling at 1.010 to 1.014 V of `vout` (inside 1.14 and 1.00 V), low while `por_n` is low |
| atest | analog | test pin, `vout` in offset mode (where the macro also sinks about 0.2 mA from `vout`), loop input in loop-gain mode |
| tck, tdi, rst_n | input | test clock, serial key (A5C3, MSB first), controller reset (active low, may be left high) |

## Departures from the specification

The input pair of the error amplifier, and the pair of the power-good comparator, are pfet_01v8_lvt with their bodies on the tail, where the specification names pfet_01v8. A plain pfet_01v8 pair (W=40, L=1.5) needs 1.16 V from source to gate at ss, -20 C and 6 uA, so its tail would sit at 1.76 V, above the 1.62 V supply, and no size rescues it (W=200, L=4 still needs 1.14 V). The lvt pair leaves 0.39 V of tail headroom at that corner.

## Results

Every figure below comes from the run `signoff run signoff/gruldo.toml` of CI, with the drawn core (bias, error amplifier, test switches) simulated from its extracted layout (capacitance only) and the pass device, ladder, comparator and controller from their schematics (xschem netlists with estimated wire loads, the controller at transistor level from the kit's cell SPICE). ff_low_supply is a corner of the project's own (ff, 1.62 V, 100 C, resistors and capacitors high), at which every row runs. The model rows compare `model/gruldo.va`, fitted at each corner from block runs of the extracted core, the pass cell and the ladder, with those transistors on the same load step.

| Row | Limit | tt | ss_cold | ff_hot | ff_low_supply |
|---|---|---|---|---|---|
| Output, mean minus and plus 3 sigma of 30 samples, worst load (V) | 1.176 to 1.224 | 1.180 to 1.215 | 1.178 to 1.214 | 1.181 to 1.219 | |
| Phase margin, loop bench, 50 uA / 5 mA (deg) | at least 45 | 73.8 / 87.4 | 78.5 / 88.2 | 68.2 / 85.3 | 75.1 / 88.7 |
| Undershoot, 50 uA to 5 mA in 100 ns (mV) | at most 150 | 95.9 | 83.0 | 114.4 | 122.4 |
| Line, 1.98 V to 1.62 V at 5 mA (mV) | at most 12 | | 1.6 | | |
| Supply rejection at 10 kHz, 5 mA (dB) | at least 40 | 48.5 | 44.5 | 49.6 | 47.1 |
| Supply rejection at 1 MHz, 5 mA (dB), stretch | at least 20 | 21.7 | 19.9 | 22.9 | 19.4 |
| Quiescent current, 50 uA load (uA) | at most 60 | 48.0 | | | |
| Offset-mode reading less normal offset, 30 samples (mV) | at most 1 | 0.17 | | | |
| Offset-mode reading less normal offset, nominal (mV) | at most 1 | 0.15 | 0.37 | 0.33 | 0.13 |
| Settled error stepping loads (mV) | at most 24 | 3.2 | 4.3 | 2.6 | 3.5 |
| Bias ready from the start of the ramp (us) | at most 20 | 11.7 | 15.8 | 11.0 | 11.3 |
| Regulator ready from the start of the ramp (us) | at most 50 | 16.4 | 22.3 | 14.8 | 16.9 |
| Undershoot, model / transistors of the model bench (mV) | model at most 80, stretch | 101.5 / 97.8 | 91.7 / 88.0 | 120.7 / 117.1 | 126.4 / 122.8 |
| Model against transistors on undershoot (%) | at most 20 | 3.8 | 4.2 | 3.1 | 3.0 |
| Gate swing on the step, model / transistors (mV), printed | | 379 / 375 | 335 / 333 | 459 / 453 | 464 / 459 |

Power good stays high through every step, is never high with `vout` under 1.00 V during start-up, and drops in offset mode, at every corner. Every row of the specification is met at each corner where it holds. The stretch rows are missed where shown and gate nothing. `signoff/pending` is empty.

| Controller and tester's sequence | Limit | Figure |
|---|---|---|
| Testbench failures, RTL and netlist (`ctrl_bench`) | 0 | 0 (101 checks in each view) |
| Unknown outputs after reset, RTL and netlist (`ctrl_reset`) | 0 | 0 |
| Worst setup / hold slack, slow and fast, 5% derate (ns) | at least 0 | 9.07 / 0.16 |
| Routing and design-rule violations after the stock flow | 0 | 0 |
| Offset mode by key, vout less vref / atest less vout (mV) | 12 / 1 | 1.05 / 0.11 |
| Loop-gain mode by key, g1 less atest / g1 apart from the tap (mV) | 1 / at least 12 | 0.001 / 322 |
| Leakage mode by key, gate below vin / vout at the end (mV) | 150 / 1000 | 37 / 605 |
| Normal again by key, vout less 1.200 V (mV), pg high | 24, 1 | 1.95, 1 |

These rows come from the same run. The controller's rows come from Icarus and the stock OpenROAD flow, and the sequence rows from the whole regulator at tt, with the core extracted and the controller at transistor level. The datasheet, `doc/datasheet.rst`, lists every figure with its view and the run that made it.

The drawn core passes its own run, `signoff run signoff/core.toml`, with no DRC error in the kit's KLayout deck or in Magic's rules, an LVS match, and its bias ready from the start of a 10 us ramp in 11.7 us at tt, 15.8 us at ss_cold and 10.9 us at ff_hot (extracted), with the pass device, a 120 kOhm ladder and the 100 pF load drawn from kit devices around it. It covers 37,805 um2.

![The drawn core](doc/core_layout.png)

The picture is made by `make core-plot` from the GDS that `make all` draws.

![vout stepping loads at tt](doc/step_tt.png)

The plot is made by `make step-plot` at tt, with the core extracted.

![vout and the gate on the load step at tt, model against transistors](doc/step_model_tt.png)

The plot is made by `make model-plot` from the model bench at tt, on the extracted core with the pass device and ladder from their schematics.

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

`make all` builds the xschem netlists, draws each drawn cell in Magic (`build/layout/CELL`), writes their netlists for LVS and the core's for schematic runs, synthesises the controller with Yosys and converts it to transistor SPICE, and compiles the model with OpenVAF. `signoff run signoff/core.toml`, `pass.toml`, `ladder.toml`, `pgcomp.toml` and `analog.toml` check each drawn cell alone (DRC, LVS, extraction and its own rows), and `signoff run signoff/gruldo.toml` runs every bench of the whole regulator at every corner on the extracted analog macro. `bash .ci/run` does all of this from a clean build, as CI does. CI_TIME_TEXT

These runs are kept outside CI, or repeat a part of it, and their results are in the design notes:

| Target | What it runs |
|---|---|
| `make crossings` | the shortest bench of each block at five crossings beyond the CI corners, with a table in `build/crossings/table.rst` |
| `make supply-ramp`, `make supply-dip` | start-up on a 1 ms ramp, and a dip of `vin` to 1.2 V for 20 us, at tt |
| `make loop-probe` | a Middlebrook probe in the normal-mode loop, to compare with the loop bench |
| `make core-plot`, `make analog-plot` | the pictures of the drawn core and of the analog macro in `doc/` |
| `make model-plot` | the model bench at tt, with `vout` and the gate on the load step, model against transistors, in `doc/step_model_tt.png` |
| `make startup-plot`, `make loop-plot`, `make psrr-plot` | start-up, loop gain at 50 uA and 5 mA, and supply rejection at tt on the extracted analog macro, plotted in `doc/` |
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
| benches | ngspice testbenches, one per bench of the sign-off configurations, the crossing, supply and loop-probe benches, the model's block runs (`benches/model`) and the controller's SystemVerilog testbenches (`benches/ctrl`) |
| signoff | the configurations of the whole regulator and of each drawn cell, the locked limits, the pending list, and the crossing corners |
| scripts | the controller's SPICE converter, state holder, Icarus runner and flow script, the model's fits, the diffusion-stress bench, the start-up, supply-event and crossing measurements, the readers of signoff's tables, the datasheet tables and the plots |
| tests | pytest tests, their inputs in `tests/cases`, and planted faults in `tests/faults` |
| doc | datasheet, design review, design notes and plots |
