Gruldo trimmed reference drift from -20 C to 100 C at the mid code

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
XCsel vsel 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1

.control
set num_threads=1

* Step the temperature, one operating point each
let temps = vector(13) * 10 - 20
let vints = vector(13)
let index = 0
while index lt 13
  let t = temps[index]
  option temp = $&t
  op
  if v(ready) lt 0.9 * v(vin)
    echo "error: ready is low at $&t C"
    quit
  end
  let vints[index] = v(vint)
  echo "vint_at_$&t C = $&v(vint)"
  let index = index + 1
end

* Find the peak to peak drift and the peak temperature
let drift = vecmax(vints) - vecmin(vints)
let peak = 0
let index = 0
while index lt 13
  if vints[index] eq vecmax(vints)
    let peak = temps[index]
  end
  let index = index + 1
end
echo "drift = $&drift"
echo "peak_temp = $&peak"
.endc
.end
