Gruldo output voltage with the core's drawn diffusion lengths

* The whole regulator as benches/dc.sp runs it. scripts/stress.py writes one copy of this deck for
* each netlist and load, with cells.spice and the load replaced.
.include header.spice
.include cells.spice
.include gruldo.spice
.include $ROOT/benches/fixture.spice
.param iload={LOAD}

Vin vin 0 {vdd}
Vtck tck_source 0 0
Vtdi tdi_source 0 0
Iload vout 0 {iload}

* Start with the bias running and the controller held in reset by the power-on delay, which runs longer than 3 us
.ic v(xdut.pordly)=0
.options trtol=1

.control
set num_threads=1
save vout xdut.pordly
tran 10n 3u
meas tran pordly_start find v(xdut.pordly) at=0
if pordly_start > 0.05
  echo "error: pordly started at $&pordly_start V, not near 0 V"
  quit
end
meas tran vout_late avg v(vout) from=2.5u to=3u
meas tran vout_early avg v(vout) from=2u to=2.5u
let drift = abs(vout_late - vout_early)
if drift < 0.5m
  echo "vout = $&vout_late"
else
  echo "error: vout moved $&drift V in the last 0.5 us, not settled"
end
.endc
.end
