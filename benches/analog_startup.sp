Gruldo analog macro start-up

* 10 us supply ramp from 0 V
Vin vin 0 pwl(0 0 10u {vdd})

Xanalog vin 0 vref vout fb gate atest offset_en loop_en leak_en por_n pg g1 nres pordly gruldo_analog

* Reference through its source impedance
Vref_source vref_source 0 0.6
Rref vref_source vref 10k
Cref vref 0 1p

* Enables held low, as the controller holds them in reset
Voffset offset_en 0 0
Vloop loop_en 0 0
Vleak leak_en 0 0

* Load capacitor of 100 pF, light load, meter on the test pin, power good into a gate
XCload vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224 MF=1
Iload vout 0 pwl(0 0 10u 50u)
Rmeter atest 0 10meg
Cmeter atest 0 20p
Cpg pg 0 50f

.options trtol=1

.control
set num_threads=1
save vin vout pg nres
tran 10n 40u
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vin) v(vout) v(pg) v(nres)
.endc
.end
