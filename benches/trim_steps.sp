Gruldo trim steps

.include $ROOT/spice/gruldo.spice

* The analog macro and the reference as the macro joins them, without the controller, as in the
* trim search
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

* Meter, power-good load, the 100 pF of cap_mim_m3_1 and the light load
Rmeter atest 0 10meg
Cmeter atest 0 20p
Cpg pg 0 50f
XCload vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224 MF=1
Iload vout 0 50u

.control
set num_threads=1
option klu
dc Vtrim_code 0 63 1

* Refuse a sweep shorter than the range
let count = length(v(vout))
if count < 64
  echo "trim_steps: the sweep stopped after $&count codes"
  quit 1
end

* Take each step in the direction of the whole range
let rising = 1
if v(vout)[63] < v(vout)[0]
  let rising = -1
end
let steps = 1e3 * rising * (v(vout)[1,63] - v(vout)[0,62])
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let span = 1e3 * (v(vout)[63] - v(vout)[0])
let first = v(vout)[0]
let last = v(vout)[63]
echo "vout_code_0 = $&first"
echo "vout_code_63 = $&last"
echo "span = $&span"
echo "step_min = $&step_min"
echo "step_max = $&step_max"
.endc
.end
