Gruldo start-up on the internal reference

.include $ROOT/spice/gruldo.spice

* Internal reference strapped on with the strap tied to vin, vref pin open but for its pad
Xdut vin 0 vout vref pg atest tck tdi rst_n ref_int gruldo
Rstrap vin ref_int 50
Cpad vref 0 1p

* 10 us supply ramp from 0 V, tester inputs idle through 50 Ohm, reset left high with the supply
Vin vin 0 pwl(0 0 10u {vdd})
Rtck 0 tck 50
Rtdi 0 tdi 50
Rrst vin rst_n 50

* Meter, power-good load and the 100 pF of cap_mim_m3_1
Rmeter atest 0 10meg
Cmeter atest 0 20p
Cpg pg 0 50f
XCload vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224 MF=1

* Light load following the supply, as in the start-up bench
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
save vout pg vin xdut.vint
tran 10n 60u 0 20n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vin) v(vout) v(pg) v(xdut.vint)
.endc
.end
