Gruldo loop gain

.include $ROOT/spice/gruldo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/ctrl/state_loop.spice
.param iload=5m

Vin vin 0 {vdd}
Vtck tck_source 0 0
Vtdi tdi_source 0 0
Iload vout 0 {iload}

* Servo on atest: closes the loop at DC only, from half of vout as the tap would
Eservo servo 0 vout 0 0.5
Lservo servo atest 1G
Cinject atest inject 1
Vinject inject 0 dc 0 ac 1

.control
set num_threads=1
op

* Refuse any state but loop-gain mode
if v(xdut.loop_en) < 0.9 * v(vin)
  echo "loop: the controller is not in loop-gain mode"
  quit 1
end
if v(xdut.offset_en) + v(xdut.leak_en) > 0.1
  echo "loop: another test mode is enabled"
  quit 1
end

* Return ratio from atest round to the tap on its dummy
ac dec 40 1k 1g
let gain = -v(xdut.fb) / v(atest)
let gain_db = db(gain)
let phase = 180 / pi * cph(gain)
set wr_singlescale
set wr_vecnames
wrdata loop.dat gain_db phase
meas ac phase_low find phase at=1k
meas ac crossover when gain_db=0 cross=last
meas ac phase_cross find phase when gain_db=0 cross=last
let pm = 180 + phase_cross
let ugf_mhz = crossover / 1e6
echo "pm = $&pm"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
