Gruldo model: pass device

.include header.spice
.include cells.spice
.include operating_point.spice

Vin vin 0 {vdd}
Vgate gate 0 dc {gate_op} ac 0
Vout vout 0 dc 1.2 ac 0
Xpass vin 0 gate vout gruldo_pass
.csparam gate_top={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Currents into vout from the gate and from vout
alter @vgate[acmag] = 1
ac dec 20 1k 1g
wrdata pass_gate.dat i(vout)
alter @vgate[acmag] = 0
alter @vout[acmag] = 1
ac dec 20 1k 1g
wrdata pass_vout.dat i(vout)

* Drain current over gate and drain voltage
dc vgate 0 $&gate_top 0.025 vout 0 1.6 0.05
wrdata pass_dc.dat i(vout)
.endc
.end
