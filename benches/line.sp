Gruldo line regulation

.include $ROOT/spice/gruldo.spice
.include $ROOT/benches/fixture.spice

* Settle at 1.98 V, ramp to 1.62 V over 10 us, settle again
Vin vin 0 pwl(0 1.98 10u 1.98 20u 1.62 30u 1.62)
Vtck tck_source 0 0
Vtdi tdi_source 0 0
Iload vout 0 5m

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
save vout xdut.pordly
tran 10n 30u 0 20n

* Stop where the power-on delay did not start discharged, as when the .ic missed its node
meas tran pordly_start find v(xdut.pordly) at=0
if pordly_start > 0.05
  echo "error: pordly started at $&pordly_start V, not near 0 V"
  quit
end

meas tran vout_high avg v(vout) from=9u to=10u
meas tran vout_low avg v(vout) from=29u to=30u
let dvout = 1000 * abs(vout_high - vout_low)
echo "dvout = $&dvout"
.endc
.end
