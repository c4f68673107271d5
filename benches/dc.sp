Gruldo output voltage

.include $ROOT/spice/gruldo.spice
.include $ROOT/benches/fixture.spice
.param iload=5m

Vin vin 0 {vdd}
Vtck tck_source 0 0
Vtdi tdi_source 0 0
Iload vout 0 {iload}

* Start with the bias running and the controller held in reset by the power-on delay, which runs longer than 3 us
.ic v(xdut.pordly)=0

* Tighten truncation control: with the default, 10 ns trapezoidal steps ring and can flip
* a controller latch as the power-on reset releases
.options trtol=1
* Gear integration damps the ringing of trapezoidal steps at the controller's latches, so quiet
* stretches may take longer steps (the design notes compare it with trapezoidal steps). KLU solves
* the matrix.
.options method=gear klu
* 1 TOhm from every node to ground helps the operating point converge (about a fifth less run time
* at tt); it moves vout by about 10 uV. The operating point never converges by plain Newton steps,
* so it goes to gmin stepping at once (noopiter), which saves about a tenth more
.options rshunt=1e12 noopiter

.control
set num_threads=1
save vout xdut.pordly
tran 10n 3u 0 50n

* Stop where the power-on delay did not start discharged, as when the .ic missed its node
meas tran pordly_start find v(xdut.pordly) at=0
if pordly_start > 0.05
  echo "error: pordly started at $&pordly_start V, not near 0 V"
  quit
end

meas tran vout_late avg v(vout) from=2.5u to=3u
meas tran vout_early avg v(vout) from=2u to=2.5u
let drift = abs(vout_late - vout_early)
if drift < 0.5m
  echo "vout = $&vout_late"
else
  echo "dc: vout moved $&drift V in the last 0.5 us, not settled"
end
.endc
.end
