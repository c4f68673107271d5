Gruldo power-good trip points

* Core for its bias and power-on reset, and the comparator, the taps driven as the ladder would from vout
* The amplifier's output is left unloaded, with its feedback held at vref.
Xcore vin 0 vref core_out core_fb atest gate 0 0 0 vbp por_n g1 nres pordly gruldo_core
Vcore_out core_out 0 1.2
Vcore_fb core_fb 0 0.6
Rmeter atest 0 10meg
Xpgcomp vin 0 vbp vref tap_rise tap_fall por_n pg gruldo_pgcomp
Cpg pg 0 50f

Vin vin 0 {vdd}
Vref vref 0 0.6

* Sweep vout from 1.25 V to 0.95 V and back at 1 mV/us, after the power-on delay
Vvout vout_equivalent 0 pwl(0 1.25 10u 1.25 310u 0.95 320u 0.95 620u 1.25)
Efall tap_fall 0 vout_equivalent 0 0.6
Erise tap_rise 0 vout_equivalent 0 0.525

.options trtol=1

.control
set num_threads=1
save vout_equivalent pg vin
tran 100n 620u 0 200n
meas tran fall find v(vout_equivalent) when v(pg)=0.9 fall=last
meas tran rise find v(vout_equivalent) when v(pg)=0.9 rise=last
echo "fall = $&fall"
echo "rise = $&rise"
.endc
.end
