Gruldo loop gain in normal mode, probe at the tap

* Models and cells for a plain ngspice run from make, which signoff replaces with its own
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/xschem/gruldo_bias.spice
.include $ROOT/build/xschem/gruldo_ea.spice
.include $ROOT/build/xschem/gruldo_switches.spice
.include $ROOT/build/xschem/gruldo_pass.spice
.include $ROOT/build/xschem/gruldo_ladder.spice
.include $ROOT/build/xschem/gruldo_pgcomp.spice
.include $ROOT/build/xschem/gruldo_ref.spice
.include $ROOT/build/ctrl/gruldo_ctrl.spice
.param vdd=1.8

.include $ROOT/spice/gruldo_core.spice
.include $ROOT/build/ctrl/state_normal.spice
.param iload=50u

.include $ROOT/benches/probe_macro.spice

.include $ROOT/benches/fixture.spice

Vin vin 0 {vdd}
Vtck tck_source 0 0
Vtdi tdi_source 0 0
Iload vout 0 {iload}

.control
set num_threads=1
foreach load 50u 5m
  alterparam iload = $load
  reset

  * Inject voltage, then current (Middlebrook)
  alter @v.xdut.vprobe[acmag] = 1
  alter @i.xdut.iprobe[acmag] = 0
  ac dec 40 1k 1g
  let tv = -v(xdut.fb_ladder) / v(xdut.fb)
  set voltage_plot = $curplot
  alter @v.xdut.vprobe[acmag] = 0
  alter @i.xdut.iprobe[acmag] = 1
  ac dec 40 1k 1g
  * Current ratio: from fb into the ladder over from fb into the tap switch
  let ti = i(v.xdut.vprobe) / (1 - i(v.xdut.vprobe))
  let gain = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  meas ac crossover when gain_db=0 cross=last
  meas ac phase_cross find phase when gain_db=0 cross=last
  let pm = 180 + phase_cross
  echo "iload $load: normal-mode pm = $&pm deg at $&crossover Hz"
  echo "pm_$load = $&pm"

  * Load on the tap at 2 MHz, near the crossover
  let switch_side = (1 - i(v.xdut.vprobe)) / v(xdut.fb)
  let load_ff = 1e15 * imag(switch_side) / (2 * pi * frequency)
  meas ac tap_load find load_ff at=2e6
  echo "tap_load_$load = $&tap_load"
end
.endc
.end
