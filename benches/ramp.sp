Gruldo start-up on a slow supply ramp

.include $ROOT/spice/gruldo.spice
.include $ROOT/benches/fixture.spice

* 1 ms supply ramp from 0 V, reset left high with the supply
Vin vin 0 pwl(0 0 1m {vdd})
Vtck tck_source 0 0
Vtdi tdi_source 0 0
* The light load as a resistor, because a current sink would pull vout below ground while
* the pass device is still off, for hundreds of microseconds on this ramp
Rload vout 0 24k

* Tighten truncation control: with the default, trapezoidal steps ring and can flip a
* controller latch as the power-on reset releases
.options trtol=1

.control
set num_threads=1
save vin vout pg xdut.por_n
tran 100n 1.1m 0 200n
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(vin) v(vout) v(pg) v(xdut.por_n)
.endc
.end
