Gruldo offset mode by key

.include $ROOT/spice/gruldo.spice
.include $ROOT/benches/fixture.spice

Vin vin 0 {vdd}
Iload vout 0 50u

* Shift key A5C3, MSB first, at 10 MHz from 0.5 us
Vtck tck_source 0 pulse(0 {vdd} 0.5u 1n 1n 49n 100n)
Vtdi tdi_source 0 pwl(0 0 0.45u 0 0.451u {vdd} 0.55u {vdd} 0.551u 0 0.65u 0 0.651u {vdd} 0.75u {vdd} 0.751u 0
+ 0.85u 0 0.851u 0 0.95u 0 0.951u {vdd} 1.05u {vdd} 1.051u 0 1.15u 0 1.151u {vdd} 1.25u {vdd} 1.251u {vdd}
+ 1.35u {vdd} 1.351u {vdd} 1.45u {vdd} 1.451u 0 1.55u 0 1.551u 0 1.65u 0 1.651u 0 1.75u 0 1.751u 0
+ 1.85u 0 1.851u {vdd} 1.95u {vdd} 1.951u {vdd} 2.05u {vdd} 2.051u 0)

* Start with the regulator up, the power-on delay charged and the controller in normal mode. The
* operating point is found with the storage nodes set, and the transient lets them go.
.include $ROOT/build/ctrl/start_normal.spice

* 1 TOhm from every node to ground helps the operating point with its storage nodes set converge
.options rshunt=1e12

* Tighten truncation control: with the default, one step spans a whole clock edge and the key
* register loses bits to a race that the circuit does not have
.options trtol=1
* KLU solves the matrix. With Gear integration, which the benches without a clock use, and steps
* of up to 20 ns, the offset bench did not enter offset mode by key
.options klu

.control
set num_threads=1
save vout atest vref pg vin xdut.g1 xdut.offset_en xdut.loop_en xdut.leak_en xdut.por_n
* Cap the step at 5 ns as well: a 7 ns step in a quiet stretch of offset mode flipped the
* controller's offset flip-flop with no clock edge in one mismatch sample
tran 10n 7.5u 0 5n

* Stop where the controller did not start released in normal mode, as when the initial
* conditions missed their nodes
meas tran por_start find v(xdut.por_n) at=0
meas tran vin_start find v(vin) at=0
meas tran modes_start find v(xdut.offset_en) at=0
meas tran loop_start find v(xdut.loop_en) at=0
meas tran leak_start find v(xdut.leak_en) at=0
let modes_start = modes_start + loop_start + leak_start
if por_start lt 0.9 * vin_start
  echo "error: the power-on reset is not released at the start"
  quit
end
if modes_start gt 0.1
  echo "error: a test mode is set at the start"
  quit
end

* Normal-mode offset at g1, then the offset-mode reading on atest from 3.5 us after the key's last
* edge: at ss_cold atest settles within 2 uV of its final level 2.5 us after that edge
meas tran g1_normal avg v(xdut.g1) from=0.1u to=0.45u
meas tran vref_normal avg v(vref) from=0.1u to=0.45u
meas tran atest_offset avg v(atest) from=5.5u to=7.5u
meas tran vref_offset avg v(vref) from=5.5u to=7.5u
let normal_offset = g1_normal - vref_normal
let reading = atest_offset - vref_offset
meas tran offset_enable find v(xdut.offset_en) at=7.5u
if offset_enable lt 0.9
  echo "offset: the key did not enter offset mode"
  quit 1
end
let error = 1000 * abs(reading - normal_offset)
echo "error = $&error"

* Power good must drop with vout near vref
meas tran pg_level avg v(pg) from=5.5u to=7.5u
meas tran vin_level avg v(vin) from=5.5u to=7.5u
let pg_low = pg_level lt 0.5 * vin_level
echo "pg_low = $&pg_low"
.endc
.end
