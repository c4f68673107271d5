Gruldo start-up

.include $ROOT/spice/gruldo.spice
.include $ROOT/benches/fixture.spice

* 10 us supply ramp from 0 V, reset left high with the supply
Vin vin 0 pwl(0 0 10u {vdd})
Vtck tck_source 0 0
Vtdi tdi_source 0 0
* The domain stays idle until power good releases it, so the ramp carries the light load.
* The load follows the supply, because a sink of fixed current would drive vout below ground at 0 V.
Iload vout 0 pwl(0 0 10u 50u)

* Tighten truncation control: with the default, 10 ns trapezoidal steps ring and can flip
* a controller latch as the power-on reset releases
.options trtol=1
* Gear integration damps the ringing of trapezoidal steps at the controller's latches, so quiet
* stretches may take longer steps (the design notes compare it with trapezoidal steps). KLU solves
* the matrix.
.options method=gear klu

.control
set num_threads=1
save vout pg vin xdut.nres
tran 10n 60u 0 20n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vin) v(vout) v(pg) v(xdut.nres)
.endc
.end
