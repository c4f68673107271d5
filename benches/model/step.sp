Gruldo model: transistor load step

.include header.spice
.include cells.spice

* Amplifier, pass device and ladder in normal mode
Vin vin 0 {vdd}
Vref_source vref_source 0 0.6
Rref vref_source vref 10k
Cref vref 0 1p
Xcore vin 0 vref vout fb atest gate 0 0 0 vbp por_n g1 nres pordly gruldo_core
Xpass vin 0 gate vout gruldo_pass
Xladder vout 0 fb rise fall gruldo_ladder
Rmeter atest 0 10meg
Cmeter atest 0 20p
XCload vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224 MF=1
Iload vout 0 pwl(0 50u 1u 50u 1.1u 5m)

.options trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vout gate
tran 1n 4u
wrdata step.dat v(vout) v(gate)
.endc
.end
