Gruldo trimmed reference at the mid code

.include $ROOT/build/xschem/gruldo_ref.spice

Vin vin 0 {vdd}
Vsel ref_sel 0 {vdd}

* Mid code, 100000
Vt5 trim5 0 {vdd}
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

* Pin through 10 kOhm and 1 pF
Vref_source vref_source 0 0.6
XRref vref_source vref 0 sky130_fd_pr__res_high_po_0p69 L=18.75 mult=1
XCref vref 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

Xdut vin 0 ref_sel trim0 trim1 trim2 trim3 trim4 trim5 vref vint vsel ready gruldo_ref

* Amplifier and comparator gates, about 2 pF
XCsel vsel 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1

.control
set num_threads=1
op

* Check the selection before reading the figures
if v(ready) lt 0.9 * v(vin)
  echo "error: ready is low at the operating point"
  quit
end

let iq = -i(Vin)
echo "vint = $&v(vint)"
echo "vsel = $&v(vsel)"
echo "iq = $&iq"
.endc
.end
