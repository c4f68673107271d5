Gruldo load steps

.include $ROOT/spice/gruldo.spice
.include $ROOT/benches/fixture.spice

Vin vin 0 {vdd}
Vtck tck_source 0 0
Vtdi tdi_source 0 0

* Step 50 uA to 5 mA and back twice, 100 ns edges, after power good
Iload vout 0 pwl(0 50u 12u 50u 12.1u 5m 22u 5m 22.1u 50u 32u 50u 32.1u 5m 42u 5m 42.1u 50u 52u 50u)

.ic v(xdut.pordly)=0

* Tighten truncation control: with the default, 10 ns trapezoidal steps ring and can flip
* a controller latch as the power-on reset releases
.options trtol=1
* Gear integration damps the ringing of trapezoidal steps at the controller's latches, so quiet
* stretches may take longer steps (the design notes compare it with trapezoidal steps). KLU solves
* the matrix.
.options method=gear klu

.control
set num_threads=1
save vout pg vin xdut.pordly
tran 5n 52u 0 20n

* Stop where the power-on delay did not start discharged, as when the .ic missed its node
meas tran pordly_start find v(xdut.pordly) at=0
if pordly_start > 0.05
  echo "error: pordly started at $&pordly_start V, not near 0 V"
  quit
end

set wr_singlescale
set wr_vecnames
wrdata step.dat v(vout) v(pg)

* Undershoot below the level just before each rising step
meas tran before_1 avg v(vout) from=11.5u to=12u
meas tran low_1 min v(vout) from=12u to=14u
meas tran before_2 avg v(vout) from=31.5u to=32u
meas tran low_2 min v(vout) from=32u to=34u
let drops = vector(2)
let drops[0] = before_1 - low_1
let drops[1] = before_2 - low_2
let undershoot = 1000 * vecmax(drops)
echo "undershoot = $&undershoot"

* Settled error at the end of every level
meas tran level_0 avg v(vout) from=11.5u to=12u
meas tran level_1 avg v(vout) from=21.5u to=22u
meas tran level_2 avg v(vout) from=31.5u to=32u
meas tran level_3 avg v(vout) from=41.5u to=42u
meas tran level_4 avg v(vout) from=51.5u to=52u
let errors = vector(5)
let errors[0] = abs(level_0 - 1.2)
let errors[1] = abs(level_1 - 1.2)
let errors[2] = abs(level_2 - 1.2)
let errors[3] = abs(level_3 - 1.2)
let errors[4] = abs(level_4 - 1.2)
let settled_error = 1000 * vecmax(errors)
echo "settled_error = $&settled_error"

* Overshoot above the level just before each falling step
meas tran high_1 max v(vout) from=22u to=24u
meas tran high_2 max v(vout) from=42u to=44u
let rises = vector(2)
let rises[0] = high_1 - level_1
let rises[1] = high_2 - level_3
let overshoot = 1000 * vecmax(rises)
echo "overshoot = $&overshoot"

* Settling within 2 mV of the level each step ends at, counted from the start of its edge
let band_1 = abs(v(vout) - level_1)
let band_2 = abs(v(vout) - level_2)
let band_3 = abs(v(vout) - level_3)
let band_4 = abs(v(vout) - level_4)
meas tran leave_1 when band_1=2m cross=last from=12u to=22u
meas tran leave_2 when band_2=2m cross=last from=22u to=32u
meas tran leave_3 when band_3=2m cross=last from=32u to=42u
meas tran leave_4 when band_4=2m cross=last from=42u to=52u
let settling = vector(4)
let settling[0] = leave_1 - 12u
let settling[1] = leave_2 - 22u
let settling[2] = leave_3 - 32u
let settling[3] = leave_4 - 42u
let settle_time = 1e6 * vecmax(settling)
echo "settle_time = $&settle_time"

* Power good high through every step
meas tran pg_lowest min v(pg) from=11u to=52u
meas tran vin_level avg v(vin) from=11u to=52u
let pg_high = pg_lowest gt 0.5 * vin_level
echo "pg_high = $&pg_high"
.endc
.end
