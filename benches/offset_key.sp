Gruldo offset mode by key

.include $ROOT/spice/gruldo.spice
.include $ROOT/benches/fixture.spice

Vin vin 0 {vdd}
Iload vout 0 50u

* Shift key A5C3, MSB first, at 10 MHz once power good is up
Vtck tck_source 0 pulse(0 {vdd} 10u 1n 1n 49n 100n)
Vtdi tdi_source 0 pwl(0 0 9.95u 0 9.951u {vdd} 10.05u {vdd} 10.051u 0 10.15u 0 10.151u {vdd} 10.25u {vdd} 10.251u 0
+ 10.35u 0 10.351u 0 10.45u 0 10.451u {vdd} 10.55u {vdd} 10.551u 0 10.65u 0 10.651u {vdd} 10.75u {vdd} 10.751u {vdd}
+ 10.85u {vdd} 10.851u {vdd} 10.95u {vdd} 10.951u 0 11.05u 0 11.051u 0 11.15u 0 11.151u 0 11.25u 0 11.251u 0
+ 11.35u 0 11.351u {vdd} 11.45u {vdd} 11.451u {vdd} 11.55u {vdd} 11.551u 0)

.ic v(xdut.pordly)=0

* Tighten truncation control: with the default, one step spans a whole clock edge and the key
* register loses bits to a race that the circuit does not have
.options trtol=1
* KLU solves the matrix. With Gear integration, which the benches without a clock use, and steps
* of up to 20 ns, the offset bench did not enter offset mode by key
.options klu

.control
set num_threads=1
save vout atest vref pg vin xdut.g1 xdut.offset_en xdut.pordly
* Cap the step at 5 ns as well: a 7 ns step in a quiet stretch of offset mode flipped the
* controller's offset flip-flop with no clock edge in one mismatch sample
tran 10n 20u 0 5n

* Stop where the power-on delay did not start discharged, as when the .ic missed its node
meas tran pordly_start find v(xdut.pordly) at=0
if pordly_start > 0.05
  echo "error: pordly started at $&pordly_start V, not near 0 V"
  quit
end

* Normal-mode offset at g1, then the offset-mode reading on atest
meas tran g1_normal avg v(xdut.g1) from=9u to=9.9u
meas tran vref_normal avg v(vref) from=9u to=9.9u
meas tran atest_offset avg v(atest) from=18u to=20u
meas tran vref_offset avg v(vref) from=18u to=20u
let normal_offset = g1_normal - vref_normal
let reading = atest_offset - vref_offset
meas tran offset_enable find v(xdut.offset_en) at=20u
if offset_enable lt 0.9
  echo "offset: the key did not enter offset mode"
  quit 1
end
let error = 1000 * abs(reading - normal_offset)
echo "error = $&error"

* Power good must drop with vout near vref
meas tran pg_level avg v(pg) from=18u to=20u
meas tran vin_level avg v(vin) from=18u to=20u
let pg_low = pg_level lt 0.5 * vin_level
echo "pg_low = $&pg_low"
.endc
.end
