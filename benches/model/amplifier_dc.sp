Gruldo model: amplifier large signal

.include header.spice
.include cells.spice
.include operating_point.spice

* Amplifier loaded by the pass device, fb swept about its operating point
Vin vin 0 {vdd}
Vref_source vref_source 0 0.6
Rref vref_source vref 10k
Cref vref 0 1p
Vout vout 0 dc 1.2 ac 0
Xcore vin 0 vref vout fb atest gate 0 0 0 vbp por_n g1 nres pordly gruldo_core
Xpass vin 0 gate vout gruldo_pass
Rmeter atest 0 10meg
Cmeter atest 0 20p
Vbase base 0 {fb_op}
Vsweep fb base 0
Rhold gate hold 1e12
Vhold hold 0 {gate_op}
.csparam gate_middle={vdd / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep with the gate free
dc vsweep -0.1 0.1 0.2m
wrdata amplifier_swing.dat v(gate)

* Sweep with the gate held mid-range, where both output devices are saturated
alter vhold dc = $&gate_middle
alter rhold = 1m
dc vsweep -0.3 0.3 0.005
wrdata amplifier_current.dat i(vhold)

* Capacitance at vout with the gate held
op
alter @vout[acmag] = 1
ac dec 10 10k 1meg
wrdata amplifier_output.dat i(vout)
.endc
.end
