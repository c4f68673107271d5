Gruldo model: load step, loop gain and supply rejection

.control
pre_osdi gruldo.osdi
.endc

.include header.spice
.include model_card.spice

* Load step, closed loop
Vin vin 0 {vdd}
Vref_source vref_source 0 0.6
Rref vref_source vref 10k
Cref vref 0 1p
Nstep vin 0 vref vout fb fb gate gruldo_fitted
XCload vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224 MF=1
Iload vout 0 pwl(0 50u 1u 50u 1.1u 5m)

* Loop opened at fb at 50 uA and 5 mA, closed at DC by a servo
Nlight vin 0 vref light_out light_tap light_fb light_gate gruldo_fitted
XClight light_out 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224 MF=1
Ilight light_out 0 50u
Elight light_servo 0 light_tap 0 1
Llight light_servo light_fb 1G
Clight light_fb light_inject 1
Vlight light_inject 0 dc 0 ac 1
Nheavy vin 0 vref heavy_out heavy_tap heavy_fb heavy_gate gruldo_fitted
XCheavy heavy_out 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224 MF=1
Iheavy heavy_out 0 5m
Eheavy heavy_servo 0 heavy_tap 0 1
Lheavy heavy_servo heavy_fb 1G
Cheavy heavy_fb heavy_inject 1
Vheavy heavy_inject 0 dc 0 ac 1

* Supply rejection at 5 mA
Vripple ripple_in 0 dc {vdd} ac 1
Nripple ripple_in 0 vref ripple_out ripple_fb ripple_fb ripple_gate gruldo_fitted
XCripple ripple_out 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224 MF=1
Iripple ripple_out 0 5m

.options trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 1g
wrdata model_loop.dat v(light_tap) v(light_fb) v(heavy_tap) v(heavy_fb)
wrdata model_rejection.dat v(ripple_out)
tran 1n 4u
wrdata model_step.dat v(vout) v(gate)
.endc
.end
