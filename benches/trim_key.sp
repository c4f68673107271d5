Gruldo trim command by key

.include $ROOT/spice/gruldo.spice

* Internal reference strapped on, vref pin open but for its pad
Xdut vin 0 vout vref pg atest tck tdi rst_n ref_int gruldo
Vin vin 0 {vdd}
Rstrap vin ref_int 50
Cpad vref 0 1p

* Tester inputs through 50 Ohm, reset left high
Rtck tck_source tck 50
Rtdi tdi_source tdi 50
Rrst vin rst_n 50

* Meter, power-good load, the 100 pF of cap_mim_m3_1 and the light load
Rmeter atest 0 10meg
Cmeter atest 0 20p
Cpg pg 0 50f
XCload vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224 MF=1
Iload vout 0 50u

* Command start and end of the run
.param key=10u finish=20u
.csparam key={key}
.csparam finish={finish}
.csparam supply={vdd}

* Shift 22 tck cycles at 10 MHz, each rising edge 50 ns after a tdi change
Vtck tck_source 0 pulse(0 {vdd} {key+50n} 1n 1n 49n 100n 22)

* Send trim key 4CEC and code 31 (011111), MSB first: every bit of the mid code flips
Vtdi tdi_source 0 pwl(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 400n 0 401n {vdd} 600n {vdd} 601n 0 800n 0
+ 801n {vdd} 1100n {vdd} 1101n 0 1200n 0 1201n {vdd} 1400n {vdd} 1401n 0 1700n 0 1701n {vdd} 2200n {vdd} 2201n 0)
+ td={key}

.ic v(xdut.pordly)=0

* Tighten truncation control and cap the step, as in the mode sequence
.options trtol=1
* KLU solves the matrix. With Gear integration, which the benches without a clock use, and steps
* of up to 20 ns, the offset bench did not enter offset mode by key
.options klu

.control
set num_threads=1
save vout pg xdut.pordly xdut.ref_sel xdut.trim_0 xdut.trim_5 xdut.offset_en xdut.loop_en xdut.leak_en
tran 10n $&finish 0 5n

* Stop where the power-on delay did not start discharged, as when the .ic missed its node
meas tran pordly_start find v(xdut.pordly) at=0
if pordly_start > 0.05
  echo "error: pordly started at $&pordly_start V, not near 0 V"
  quit
end

* Refuse a run that stopped short, because meas clips a window past the end without an error
let last = time[length(time) - 1]
if last lt finish - 1n
  echo "trim_key: the transient stopped at $&last s"
  quit 1
end

set wr_singlescale
set wr_vecnames
wrdata trim_key.dat v(vout) v(pg) v(xdut.trim_0)

* Levels before the command, after the power-on reset has released the controller, and once the
* new code has settled
let before_from = key - 1.5u
let after_from = finish - 2u
meas tran level_before avg v(vout) from=$&before_from to=$&key
meas tran level_after avg v(vout) from=$&after_from to=$&finish
meas tran highest max v(vout) from=$&key to=$&finish
meas tran lowest min v(vout) from=$&key to=$&finish

* Code and state at the end
meas tran bit0 find v(xdut.trim_0) at=$&finish
meas tran bit5 find v(xdut.trim_5) at=$&finish
meas tran selected find v(xdut.ref_sel) at=$&finish
meas tran pg_end find v(pg) at=$&finish
let enables = vecmax(v(xdut.offset_en) + v(xdut.loop_en) + v(xdut.leak_en))

* Step and the glitch beyond the band between the two levels
let key_step = 1e3 * (level_before - level_after)
let top = level_before
let bottom = level_after
if level_after gt level_before
  let top = level_after
  let bottom = level_before
end
let glitch = 1e3 * (highest - top)
if bottom - lowest gt highest - top
  let glitch = 1e3 * (bottom - lowest)
end
let code_loaded = 0
if bit0 gt 0.5 * supply
  if bit5 lt 0.5 * supply
    let code_loaded = 1
  end
end
let strap_selected = 0
if selected gt 0.5 * supply
  let strap_selected = 1
end
let pg_high = 0
if pg_end gt 0.5 * supply
  let pg_high = 1
end
let modes_off = 0
if enables lt 0.1
  let modes_off = 1
end
echo "key_step = $&key_step"
echo "glitch = $&glitch"
echo "code_loaded = $&code_loaded"
echo "strap_selected = $&strap_selected"
echo "pg_high = $&pg_high"
echo "modes_off = $&modes_off"
.endc
.end
