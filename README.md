# Gruldo

Gruldo is a capacitor-less low-dropout regulator hard macro for the always-on domain on SKY130. It takes 1.62 to 1.98 V on `vin` and holds `vout` at 1.200 V for loads from 50 uA to 5 mA with only a 100 pF cap_mim_m3_1 on the output, from -20 to 100 C. The error amplifier is compensated indirectly: the compensation capacitor runs from `vout` into the output-side split node of a split-length nfet mirror load. A serial key puts the macro into offset, loop-gain and leakage test modes.

## Block diagram

```
 vin ─┬───────────────────────────────┬──────────────┐
      │            core               │              │
      │  bias ── error amplifier ── gate ──► pass pfet ├──► vout ── 100 pF, load
      │  (por_n)  pair, folded split  │              │
      │           mirror ◄── Cc ──────┼──────────────┤
      │  test switches (tap dummy) ◄──┼── fb ◄── ladder ── tap_rise, tap_fall
      └──────▲─────────────▲──────────┘                     │
             │ enables     │ por_n           power-good comparator ──► pg
       test controller ◄── tck, tdi, rst_n, pg
```

| Port | Direction | Description |
|---|---|---|
| vin | supply | 1.62 to 1.98 V |
| vss | ground | |
| vout | output | 1.200 V, 50 uA to 5 mA, 100 pF on-chip load |
| vref | input | 0.600 V reference, drives a gate only |
| pg | output | power good, high above 1.14 V rising, low below 1.00 V falling, low while `por_n` is low |
| atest | analog | test pin, `vout` in offset mode, loop input in loop-gain mode |
| tck, tdi, rst_n | input | test clock, serial key (A5C3, MSB first), controller reset (active low, may be left high) |

## Departures from the specification

The input pair of the error amplifier, and the pair of the power-good comparator, are pfet_01v8_lvt with their bodies on the tail, where the specification names pfet_01v8. A plain pfet_01v8 pair (W=40, L=1.5) needs 1.16 V from source to gate at ss, -20 C and 6 uA, so its tail would sit at 1.76 V, above the 1.62 V supply, and no size rescues it (W=200, L=4 still needs 1.14 V). The lvt pair leaves 0.39 V of tail headroom at that corner.

## Results

Every figure below comes from the schematic (xschem netlists with estimated wire loads, the controller at transistor level from the kit's cell SPICE) in the run `signoff run signoff/gruldo.toml` of CI, unless the row says otherwise. Nothing is extracted yet, and there is no model yet.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output, mean minus and plus 3 sigma of 30 samples, worst load (V) | 1.176 to 1.224 | 1.182 to 1.211 | 1.180 to 1.209 | 1.184 to 1.216 |
| Phase margin, loop bench, 50 uA / 5 mA (deg) | at least 45 | 53.4 / 78.1 | 61.5 / 80.5 | 47.8 / 74.9 |
| Undershoot, 50 uA to 5 mA in 100 ns (mV) | at most 150 | 122 | 106 | 148 |
| Line, 1.98 V to 1.62 V at 5 mA (mV) | at most 12 | | 2.3 | |
| Supply rejection at 10 kHz, 5 mA (dB) | at least 40 | 45.0 | 40.5 | 46.4 |
| Supply rejection at 1 MHz, 5 mA (dB), stretch | at least 20 | 20.4 | 18.6 | 22.0 |
| Quiescent current, 50 uA load (uA) | at most 60 | 46.0 | | |
| Offset-mode reading less normal offset, 30 samples (mV) | at most 1 | 0.13 | | |
| Settled error stepping loads (mV) | at most 24 | 4.3 | 6.1 | 3.4 |
| Bias ready from the start of the ramp (us) | at most 20 | 11.3 | 14.8 | 9.3 |
| Regulator ready from the start of the ramp (us) | at most 50 | 15.5 | 20.5 | 13.2 |

Every transistor row is met on the schematic at each corner where the specification holds it. The rows still open (the model, the controller's benches and flow) are listed in `signoff/pending` with their reasons, and CI prints that file on every run. The stretch row at 1 MHz is missed at ss_cold and gates nothing.

![vout stepping loads at tt](doc/step_tt.png)

The plot is made by `make step-plot` from the schematic at tt.

## Commands

You need the SKY130 PDK in `$PDK_ROOT`, ngspice, xschem, Yosys with read_slang, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

To run the main job, the whole regulator stepping loads at tt with a plot of `vout` in `doc/step_tt.png`:

```
make step-plot
```

To run the tests:

```
make test
```

`make all` builds the xschem netlists, synthesises the controller with Yosys and converts it to transistor SPICE. `signoff run signoff/gruldo.toml` runs every bench at every corner. `bash .ci/run` does all of this from a clean build, as CI does. A whole run of `.ci/run` from a clean clone took 546 s (9.1 minutes) on 8 cores, of which the benches took 467 s and the planted fault 72 s.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | leaf cells: bias, error amplifier, test switches, pass device, ladder, power-good comparator |
| spice | hand-written levels above them: `gruldo_core` and the macro `gruldo` |
| rtl, synth | the test controller and its Yosys script |
| benches | ngspice testbenches, one per bench of `signoff/gruldo.toml`, and the normal-mode loop probe |
| scripts | the controller's SPICE converter, its state holder for operating-point benches, and the start-up measurement |
| tests | pytest tests, their inputs in `tests/cases`, and planted faults in `tests/faults` |
| doc | design review and design notes |
