Gruldo trimmed reference supply rejection at vsel

.include $ROOT/build/xschem/gruldo_ref.spice

* Supply with the ripple, which the controller's high outputs carry too
Vin vin 0 dc {vdd} ac 1
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

* Pin through 10 kOhm and 1 pF
Vref_source vref_source 0 0.6
XRref vref_source vref 0 sky130_fd_pr__res_high_po_0p69 L=18.75 mult=1
XCref vref 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

* Mid code and the internal reference selected
Xdut vin 0 vin 0 0 0 0 0 vin vref vint vsel ready gruldo_ref

* Amplifier and comparator gates, about 2 pF
XCsel vsel 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1

.control
set num_threads=1
op
if v(ready) lt 0.9 * v(vin)
  echo "error: ready is low at the operating point"
  quit
end
ac dec 10 100 1meg
let rejection = -db(v(vsel))
meas ac psrr_10k find rejection at=10k
meas ac psrr_100 find rejection at=100
meas ac psrr_100k find rejection at=100k
.endc
.end
