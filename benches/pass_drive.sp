Gruldo pass device drive

Vin vin 0 {vdd}
Xpass vin 0 gate vout gruldo_pass

* Drive the gate at the amplifier's lowest needed level through its output resistance
.param vgate=0.5
Vgate gate_source 0 {vgate}
Rgate gate_source gate 100k

* Hold the output at 1.2 V through the tester's 1 Ohm sense resistor, beside the on-chip load
Vout vout_source 0 1.2
Rsense vout vout_source 1
XCload vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224 MF=1

.control
set num_threads=1
op
let current = 1000 * i(vout)
echo "current = $&current"
.endc
.end
