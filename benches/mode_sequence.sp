Gruldo mode sequence

.include $ROOT/spice/gruldo.spice
.include $ROOT/benches/fixture.spice

* Key start times: offset, loop-gain, leakage and back to normal
.param key1=8u key2=12u key3=22u key4=24.2u finish=29u
.csparam key1={key1}
.csparam key2={key2}
.csparam key3={key3}
.csparam key4={key4}
.csparam finish={finish}

Vin vin 0 {vdd}
Iload vout 0 50u

* Shift 16 tck cycles at 10 MHz per key, each rising edge 50 ns after a tdi change
Vtck1 tck_source tck2 pulse(0 {vdd} {key1+50n} 1n 1n 49n 100n 16)
Vtck2 tck2 tck3 pulse(0 {vdd} {key2+50n} 1n 1n 49n 100n 16)
Vtck3 tck3 tck4 pulse(0 {vdd} {key3+50n} 1n 1n 49n 100n 16)
Vtck4 tck4 0 pulse(0 {vdd} {key4+50n} 1n 1n 49n 100n 16)

* Send key A5C3, MSB first, with each burst
Vtdi1 tdi_source tdi2 pwl(0 0 1n {vdd} 100n {vdd} 101n 0 200n 0 201n {vdd} 300n {vdd} 301n 0 500n 0 501n {vdd}
+ 600n {vdd} 601n 0 700n 0 701n {vdd} 1000n {vdd} 1001n 0 1400n 0 1401n {vdd} 1600n {vdd} 1601n 0) td={key1}
Vtdi2 tdi2 tdi3 pwl(0 0 1n {vdd} 100n {vdd} 101n 0 200n 0 201n {vdd} 300n {vdd} 301n 0 500n 0 501n {vdd}
+ 600n {vdd} 601n 0 700n 0 701n {vdd} 1000n {vdd} 1001n 0 1400n 0 1401n {vdd} 1600n {vdd} 1601n 0) td={key2}
Vtdi3 tdi3 tdi4 pwl(0 0 1n {vdd} 100n {vdd} 101n 0 200n 0 201n {vdd} 300n {vdd} 301n 0 500n 0 501n {vdd}
+ 600n {vdd} 601n 0 700n 0 701n {vdd} 1000n {vdd} 1001n 0 1400n 0 1401n {vdd} 1600n {vdd} 1601n 0) td={key3}
Vtdi4 tdi4 0 pwl(0 0 1n {vdd} 100n {vdd} 101n 0 200n 0 201n {vdd} 300n {vdd} 301n 0 500n 0 501n {vdd}
+ 600n {vdd} 601n 0 700n 0 701n {vdd} 1000n {vdd} 1001n 0 1400n 0 1401n {vdd} 1600n {vdd} 1601n 0) td={key4}

.ic v(xdut.pordly)=0

* Tighten truncation control: with the default, one step spans a whole clock edge and the key
* register loses bits to a race that the circuit does not have
.options trtol=1
* KLU solves the matrix. With Gear integration, which the benches without a clock use, and steps
* of up to 20 ns, the offset bench did not enter offset mode by key
.options klu

.control
set num_threads=1
save vout atest vref pg vin xdut.g1 xdut.fb xdut.gate xdut.offset_en xdut.loop_en xdut.leak_en xdut.pordly
* Cap the step at 5 ns as well: a 7 ns step in a quiet stretch of offset mode flipped the
* controller's offset flip-flop with no clock edge in one mismatch sample
tran 10n $&finish 0 5n

* Stop where the power-on delay did not start discharged, as when the .ic missed its node
meas tran pordly_start find v(xdut.pordly) at=0
if pordly_start > 0.05
  echo "error: pordly started at $&pordly_start V, not near 0 V"
  quit
end

set wr_singlescale
set wr_vecnames
wrdata mode_sequence.dat v(vout) v(atest) v(vref) v(pg) v(xdut.g1) v(xdut.fb) v(xdut.gate)
+ v(xdut.offset_en) v(xdut.loop_en) v(xdut.leak_en)

* Refuse a run that stopped short, because meas clips a window past the end without an error
let last = time[length(time) - 1]
if last lt finish - 1n
  echo "mode_sequence: the transient stopped at $&last s"
  quit 1
end

* Mark every measure as not found
set measures = ( normal_before_mode pg_before offset_mode offset_vout offset_atest loop_mode loop_g1 loop_gap )
set measures = ( $measures leak_mode leak_gate leak_vout_end normal_mode normal_vout pg_after vin_level )
foreach name $measures
  let $name = -1e30
end

* Set the windows, most of them 1 us before the next key
* A key matches 1.55 us after its start. Offset mode settles 0.7 us after its match, and vout takes
* 6.5 us to climb to vin once the loop is open, with atest held only by the meter. The leakage window
* starts 0.3 us after its match, once the gate has reached vin, and ends just before the last match
* with vout near 0.6 V, because the 50 uA sink takes vout below ground about 1 us later.
let before_from = key1 - 1u
let offset_from = key2 - 1u
let loop_from = key3 - 1u
let leak_from = key3 + 1.85u
let leak_to = key4 + 1.5u
let normal_from = finish - 1u

* Weight the enables 1, 2 and 4, so each mode reads one code
let mode = (v(xdut.offset_en) + 2 * v(xdut.loop_en) + 4 * v(xdut.leak_en)) / v(vin)
let normal_deviation = abs(mode)
let offset_deviation = abs(mode - 1)
let loop_deviation = abs(mode - 2)
let leak_deviation = abs(mode - 4)
meas tran vin_level avg v(vin) from=0 to=$&finish

* Start in normal mode with power good high
meas tran normal_before_mode max normal_deviation from=$&before_from to=$&key1
meas tran pg_before min v(pg) from=$&before_from to=$&key1

* Offset mode: vout at vref plus the offset, and on atest
let vout_from_vref = abs(v(vout) - v(vref))
let vout_on_atest = abs(v(atest) - v(vout))
meas tran offset_mode max offset_deviation from=$&offset_from to=$&key2
meas tran offset_vout max vout_from_vref from=$&offset_from to=$&key2
meas tran offset_atest max vout_on_atest from=$&offset_from to=$&key2

* Loop-gain mode: g1 on atest, apart from the tap on its dummy
let g1_from_atest = abs(v(xdut.g1) - v(atest))
let g1_from_tap = abs(v(xdut.g1) - v(xdut.fb))
meas tran loop_mode max loop_deviation from=$&loop_from to=$&key3
meas tran loop_g1 max g1_from_atest from=$&loop_from to=$&key3
meas tran loop_gap min g1_from_tap from=$&loop_from to=$&key3

* Leakage mode: gate at vin, vout falling under its load
let gate_from_vin = abs(v(vin) - v(xdut.gate))
meas tran leak_mode max leak_deviation from=$&leak_from to=$&leak_to
meas tran leak_gate max gate_from_vin from=$&leak_from to=$&leak_to
meas tran leak_vout_end find v(vout) at=$&leak_to

* Normal mode again: vout regulated, power good high
let vout_from_target = abs(v(vout) - 1.2)
meas tran normal_mode max normal_deviation from=$&normal_from to=$&finish
meas tran normal_vout max vout_from_target from=$&normal_from to=$&finish
meas tran pg_after min v(pg) from=$&normal_from to=$&finish

* Refuse the run if a measure found nothing
foreach name $measures
  let value = $name
  if value lt -1e29
    echo "mode_sequence: measure $name found no value"
    quit 1
  end
end

* Refuse the run unless every mode was entered by its key
if normal_before_mode gt 0.1
  echo "mode_sequence: the controller was not in normal mode before the first key"
  quit 1
end
if pg_before lt 0.5 * vin_level
  echo "mode_sequence: power good was not high before the first key"
  quit 1
end
if offset_mode gt 0.1
  echo "mode_sequence: the first key did not enter offset mode"
  quit 1
end
if loop_mode gt 0.1
  echo "mode_sequence: the second key did not enter loop-gain mode"
  quit 1
end
if leak_mode gt 0.1
  echo "mode_sequence: the third key did not enter leakage mode"
  quit 1
end
if normal_mode gt 0.1
  echo "mode_sequence: the fourth key did not return to normal mode"
  quit 1
end

* Print the figures, in mV
let offset_vout_error = 1000 * offset_vout
let offset_atest_error = 1000 * offset_atest
let loop_g1_error = 1000 * loop_g1
let loop_tap_gap = 1000 * loop_gap
let leak_gate_drop = 1000 * leak_gate
let leak_vout = 1000 * leak_vout_end
let normal_error = 1000 * normal_vout
let normal_pg_high = pg_after gt 0.5 * vin_level
echo "offset_vout_error = $&offset_vout_error"
echo "offset_atest_error = $&offset_atest_error"
echo "loop_g1_error = $&loop_g1_error"
echo "loop_tap_gap = $&loop_tap_gap"
echo "leak_gate_drop = $&leak_gate_drop"
echo "leak_vout = $&leak_vout"
echo "normal_error = $&normal_error"
echo "normal_pg_high = $&normal_pg_high"
.endc
.end
