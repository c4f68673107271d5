Gruldo quiescent current

.include $ROOT/spice/gruldo.spice
.include $ROOT/benches/fixture.spice

Vin vin 0 {vdd}
Vtck tck_source 0 0
Vtdi tdi_source 0 0
Iload vout 0 50u

.ic v(xdut.pordly)=0

* Take the current from a transient, after the power-on delay has released the controller
* Tighten truncation control: with the default, 10 ns trapezoidal steps ring and can flip
* a controller latch as the power-on reset releases
.options trtol=1
* Gear integration damps the ringing of trapezoidal steps at the controller's latches, so quiet
* stretches may take longer steps (the design notes compare it with trapezoidal steps). KLU solves
* the matrix.
.options method=gear klu

.control
set num_threads=1
save vout i(vin) xdut.por_n xdut.pordly
tran 10n 20u 0 20n

* Stop where the power-on delay did not start discharged, as when the .ic missed its node
meas tran pordly_start find v(xdut.pordly) at=0
if pordly_start > 0.05
  echo "error: pordly started at $&pordly_start V, not near 0 V"
  quit
end

meas tran por_rise when v(xdut.por_n)=0.9 rise=1
meas tran supply avg i(vin) from=18u to=20u
let iq = -1e6 * supply - 50
echo "iq = $&iq"
.endc
.end
