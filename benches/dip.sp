Gruldo supply dip

.include $ROOT/spice/gruldo.spice
.include $ROOT/benches/fixture.spice
.param iload=50u

* Power up on the 10 us ramp, then dip vin to 1.2 V for 20 us with 1 us edges
Vin vin 0 pwl(0 0 10u {vdd} 40u {vdd} 41u 1.2 61u 1.2 62u {vdd})
Vtck tck_source 0 0
Vtdi tdi_source 0 0
Iload vout 0 pwl(0 0 10u {iload})

* Tighten truncation control: with the default, trapezoidal steps ring and can flip a
* controller latch as the power-on reset releases
.options trtol=1

.control
set num_threads=1
save vin vout pg xdut.por_n
tran 10n 160u
set wr_singlescale
set wr_vecnames
wrdata dip.dat v(vin) v(vout) v(pg) v(xdut.por_n)
.endc
.end
