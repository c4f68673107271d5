Gruldo trim search

.include header.spice
.include cells.spice

* The analog macro and the reference as the macro joins them, without the controller, whose only
* part in an operating point is to hold the code and the enables. With its 36 storage elements
* held through 1 kOhm, each operating point took about four times as long.
Xanalog vin 0 vsel vout fb gate atest 0 0 0 por_n pg g1 nres pordly gruldo_analog
Xref vin 0 ref_sel trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 vref vint vsel ref_ready gruldo_ref

* Internal reference selected, vref pin left open but for its pad
Vin vin 0 {vdd}
Rsel vin ref_sel 1k
Cpad vref 0 1p

* Code from node trim_code, one bit a source, each through 1 kOhm as from the controller's flip-flops
Vtrim_code trim_code 0 32
Btrim0 bit0 0 v=v(vin)*(floor((v(trim_code)+0.5)/1) - 2*floor((v(trim_code)+0.5)/2))
Btrim1 bit1 0 v=v(vin)*(floor((v(trim_code)+0.5)/2) - 2*floor((v(trim_code)+0.5)/4))
Btrim2 bit2 0 v=v(vin)*(floor((v(trim_code)+0.5)/4) - 2*floor((v(trim_code)+0.5)/8))
Btrim3 bit3 0 v=v(vin)*(floor((v(trim_code)+0.5)/8) - 2*floor((v(trim_code)+0.5)/16))
Btrim4 bit4 0 v=v(vin)*(floor((v(trim_code)+0.5)/16) - 2*floor((v(trim_code)+0.5)/32))
Btrim5 bit5 0 v=v(vin)*(floor((v(trim_code)+0.5)/32) - 2*floor((v(trim_code)+0.5)/64))
Rtrim0 bit0 trim_0 1k
Rtrim1 bit1 trim_1 1k
Rtrim2 bit2 trim_2 1k
Rtrim3 bit3 trim_3 1k
Rtrim4 bit4 trim_4 1k
Rtrim5 bit5 trim_5 1k

* Meter, power-good load and the 100 pF of cap_mim_m3_1
Rmeter atest 0 10meg
Cmeter atest 0 20p
Cpg pg 0 50f
XCload vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224 MF=1
Iload vout 0 50u

* Every point is an operating point of the same circuit, changed only by alter and the
* temperature option, so the mismatch sample is kept without a reset
.control
set num_threads=1
option klu
option temp=27

* Keep the readings in the constants plot, which every operating point can reach
setplot const
let vout_mid = 0
let vout_48 = 0
let slope = 0
let code = 0
let trimmed = 0
let cold_50u = 0
let cold_5m = 0
let hot_5m = 0
let hot_50u = 0

* Read the mid code and code 48 at 27 C and 50 uA
op
let vout_mid = v(vout)
alter vtrim_code dc=48
op
let vout_48 = v(vout)

* Take the code where the line through both crosses 1.200 V, held to the range
let slope = (vout_48 - vout_mid) / 16
let code = floor(32 + (1.2 - vout_mid) / slope + 0.5)
if code < 0
  let code = 0
end
if code > 63
  let code = 63
end

* Check the code at 27 C, then read it at -20 C and 100 C at both loads
alter vtrim_code dc=$&code
op
let trimmed = v(vout)
option temp=-20
op
let cold_50u = v(vout)
alter iload dc=5m
op
let cold_5m = v(vout)
option temp=100
op
let hot_5m = v(vout)
alter iload dc=50u
op
let hot_50u = v(vout)

echo "search_mid = $&vout_mid"
echo "search_48 = $&vout_48"
echo "search_code = $&code"
echo "read_trimmed = $&trimmed"
echo "read_cold_50u = $&cold_50u"
echo "read_cold_5m = $&cold_5m"
echo "read_hot_50u = $&hot_50u"
echo "read_hot_5m = $&hot_5m"
.endc
.end
