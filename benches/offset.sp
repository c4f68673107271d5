Gruldo offset mode

.include $ROOT/spice/gruldo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/ctrl/state_offset_switch.spice

* The controller is held in normal mode, with its offset flip-flop following node offset_en_on, so
* one sample gives the normal-mode offset and the offset-mode reading from two operating points.
* The bench offset_key enters the mode by key and lets it settle at every corner.
Vin vin 0 {vdd}
Vtck tck_source 0 0
Vtdi tdi_source 0 0
Iload vout 0 50u
Voffset_en_on offset_en_on 0 0

* 1 TOhm from every node to ground: without it the operating points of some mismatch samples fell
* through dynamic and true gmin stepping to source stepping and ran for more than 4 minutes, with it
* they converge by dynamic gmin stepping in about 20 s. 10 GOhm moved the reading by 0.2 uV.
.options rshunt=1e12

.control
set num_threads=1
option klu

* Keep the readings in the constants plot, which every operating point can reach
setplot const
let normal_offset = 0
let reading = 0
let offset_level = 0

* Normal mode: the offset at g1
op
if v(xdut.offset_en) + v(xdut.loop_en) + v(xdut.leak_en) > 0.1
  echo "offset: a test mode is enabled in the normal-mode operating point"
  quit 1
end
if abs(v(vout) - 1.2) gt 0.1
  echo "offset: vout is not regulated in the normal-mode operating point"
  quit 1
end
let normal_offset = v(xdut.g1) - v(vref)

* Offset mode: the reading on atest
alter voffset_en_on dc=1
op
let offset_level = v(xdut.offset_en) / v(vin)
if offset_level lt 0.9
  echo "offset: the controller is not in offset mode"
  quit 1
end
if v(xdut.loop_en) + v(xdut.leak_en) > 0.1
  echo "offset: another test mode is enabled"
  quit 1
end
if abs(v(vout) - v(vref)) gt 0.05
  echo "offset: vout does not follow vref in the offset-mode operating point"
  quit 1
end
let reading = v(atest) - v(vref)

let error = 1000 * abs(reading - normal_offset)
echo "error = $&error"
.endc
.end
