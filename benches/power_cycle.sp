Gruldo power cycle

.include $ROOT/spice/gruldo.spice
.include $ROOT/benches/fixture.spice

* The supply ramps up in 10 us, holds until 40 us, falls to 0 V in 1 us, stays off for toff and
* ramps back in 10 us. The record runs 55 us past the start of the return.
.param toff=20u tmax=1u
.csparam back={41u + toff}
.csparam finish={96u + toff}
.csparam tmax={tmax}

Vin vin 0 pwl(0 0 10u {vdd} 40u {vdd} 41u 0 {41u + toff} 0 {51u + toff} {vdd})
Vtck tck_source 0 0
Vtdi tdi_source 0 0
* The domain's light load as a resistor, 50 uA at 1.2 V, which never drives vout below ground
Rload vout 0 24k

* Only the first start is from a discharged delay capacitor
.ic v(xdut.pordly)=0

* Tighten truncation control, as in the start-up bench
.options trtol=1
* Gear integration and KLU, as in the start-up bench
.options method=gear klu

.control
* Steps of at most 1 us, so that the 2 ms off time stays short. At tt and ss_cold, with each off
* time, steps of at most 200 ns read the same 0 us of early power good, resets within 0.08 us and
* restarts within 0.03 us.
set num_threads=1
save vin vout pg xdut.por_n xdut.pordly
tran 10n $&finish 0 $&tmax

* Stop where the power-on delay did not start discharged, as when the .ic missed its node
meas tran pordly_start find v(xdut.pordly) at=0
if pordly_start > 0.05
  echo "error: pordly started at $&pordly_start V, not near 0 V"
  quit
end

* Refuse a run that stopped short
let last = time[length(time) - 1]
if last lt finish - 1n
  echo "power_cycle: the transient stopped at $&last s"
  quit 1
end

* The delay capacitor's level when the supply comes back, for the design notes
meas tran pordly_back find v(xdut.pordly) at=$&back

set wr_singlescale
set wr_vecnames
wrdata power_cycle.dat v(vin) v(vout) v(pg) v(xdut.por_n)
.endc
.end
