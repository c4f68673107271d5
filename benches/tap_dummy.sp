Gruldo load on the tap in loop-gain mode

.include $ROOT/spice/gruldo_core.spice
.include $ROOT/benches/probe_macro.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/ctrl/state_loop.spice
.param iload=5m

Vin vin 0 {vdd}
Vtck tck_source 0 0
Vtdi tdi_source 0 0
Iload vout 0 {iload}

* Servo on atest as in the loop bench, with atest held at AC
Eservo servo 0 vout 0 0.5
Lservo servo atest 1G
Cinject atest inject 1
Vinject inject 0 dc 0 ac 0

.control
set num_threads=1
op

* Refuse any state but loop-gain mode
if v(xdut.loop_en) < 0.9 * v(vin)
  echo "tap_dummy: the controller is not in loop-gain mode"
  quit 1
end
if v(xdut.offset_en) + v(xdut.leak_en) > 0.1
  echo "tap_dummy: another test mode is enabled"
  quit 1
end

* Load of the dummy on the tap at 2 MHz, near the crossover
alter @v.xdut.vprobe[acmag] = 0
alter @i.xdut.iprobe[acmag] = 1
ac dec 40 100k 100meg
let switch_side = (1 - i(v.xdut.vprobe)) / v(xdut.fb)
let load_ff = 1e15 * imag(switch_side) / (2 * pi * frequency)
meas ac dummy_load find load_ff at=2e6
echo "dummy_load = $&dummy_load"
.endc
.end
