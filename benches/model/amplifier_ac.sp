Gruldo model: amplifier small signal

.include header.spice
.include cells.spice
.param iop=5.01m

* Amplifier loaded by the pass device, vout held
Vin vin 0 dc {vdd} ac 0
Vref_source vref_source 0 0.6
Rref vref_source vref 10k
Cref vref 0 1p
Vout vout 0 dc 1.2 ac 0
Xcore vin 0 vref vout fb atest gate 0 0 0 vbp por_n g1 nres pordly gruldo_core
Vsense vout drain 0
Xpass vin 0 gate drain gruldo_pass
Rmeter atest 0 10meg
Cmeter atest 0 20p

* Hold the pass current at the operating point through fb, at DC only
Bservo servo 0 v = v(vref) - 1e4 * (i(vsense) + {iop})
Lservo servo fb 1G
Cinject fb inject 1
Vinject inject 0 dc 0 ac 0
Iinject 0 gate dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let fb_op = v(fb)
let gate_op = v(gate)
let pass_op = -i(vsense)
echo "fb_op = $&fb_op"
echo "gate_op = $&gate_op"
echo "pass_op = $&pass_op"

* Transfer from fb to the gate
alter @vinject[acmag] = 1
ac dec 20 1k 1g
wrdata amplifier_fb.dat v(gate) i(vinject)
alter @vinject[acmag] = 0

* Transfer from vout to the gate
alter @vout[acmag] = 1
ac dec 20 1k 1g
wrdata amplifier_vout.dat v(gate)
alter @vout[acmag] = 0

* Transfer from vin to the gate
alter @vin[acmag] = 1
ac dec 20 1k 1g
wrdata amplifier_vin.dat v(gate)
alter @vin[acmag] = 0

* Impedance at the gate
alter @iinject[acmag] = 1
ac dec 20 1k 1g
wrdata amplifier_gate.dat v(gate)
.endc
.end
