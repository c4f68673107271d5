Gruldo trimmed reference over every code

.include $ROOT/build/xschem/gruldo_ref.spice

Vin vin 0 {vdd}
Vsel ref_sel 0 {vdd}

* Code inputs, set one code at a time
Vt5 trim5 0 0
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
let vints = vector(64)
let code = 0
let supply = 0

* Read the supply from a first operating point
op
let supply = v(vin)
set supply_level = $&supply

* Apply each code, LSB on trim0
while code lt 64
  let level0 = $supply_level * (code - 2 * floor(code / 2))
  let level1 = $supply_level * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = $supply_level * (floor(code / 4) - 2 * floor(code / 8))
  let level3 = $supply_level * (floor(code / 8) - 2 * floor(code / 16))
  let level4 = $supply_level * (floor(code / 16) - 2 * floor(code / 32))
  let level5 = $supply_level * floor(code / 32)
  alter Vt0 dc = $&level0
  alter Vt1 dc = $&level1
  alter Vt2 dc = $&level2
  alter Vt3 dc = $&level3
  alter Vt4 dc = $&level4
  alter Vt5 dc = $&level5
  op
  if v(ready) lt 0.9 * v(vin)
    echo "error: ready is low at code $&code"
    quit
  end
  let vints[code] = v(vint)
  let code = code + 1
end

* Measure the steps between neighbouring codes
let steps = vints[1,63] - vints[0,62]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let span = vints[63] - vints[0]
let code0 = vints[0]
let code32 = vints[32]
let code63 = vints[63]
echo "step_min = $&step_min"
echo "step_max = $&step_max"
echo "span = $&span"
echo "vint_code0 = $&code0"
echo "vint_code32 = $&code32"
echo "vint_code63 = $&code63"
.endc
.end
