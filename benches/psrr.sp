Gruldo supply rejection

.include $ROOT/spice/gruldo.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/build/ctrl/state_normal.spice

Vin vin 0 dc {vdd} ac 1
Vtck tck_source 0 0
Vtdi tdi_source 0 0
Iload vout 0 5m

.control
set num_threads=1
op

* Refuse a state with any test mode enabled
let enables = v(xdut.offset_en) + v(xdut.loop_en) + v(xdut.leak_en)
if enables > 0.1
  echo "psrr: the controller is not in normal mode"
  quit 1
end

ac dec 20 1k 10meg
let rejection = -db(v(vout))
set wr_singlescale
set wr_vecnames
wrdata psrr.dat rejection
meas ac gain_10k find vdb(vout) at=10k
meas ac gain_1m find vdb(vout) at=1meg
let psrr_10k = -gain_10k
let psrr_1m = -gain_1m
echo "psrr_10k = $&psrr_10k"
echo "psrr_1m = $&psrr_1m"
.endc
.end
