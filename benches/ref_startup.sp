Gruldo trimmed reference start-up on a 10 us supply ramp

.include $ROOT/build/xschem/gruldo_ref.spice

* 10 us supply ramp from 0 V, with the controller's high outputs on vin
Vin vin 0 pwl(0 0 10u {vdd})
Bsel ref_sel 0 V = v(vin)
Bt5 trim5 0 V = v(vin)
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

* Pin left open, as with the internal reference
Xdut vin 0 ref_sel trim0 trim1 trim2 trim3 trim4 trim5 vref vint vsel ready gruldo_ref
XCsel vsel 0 sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1
XCref vref 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

.control
set num_threads=1
save vin vint vsel ready
tran 20n 150u 0 50n

* Check that the run reached its end
let end_time = time[length(time) - 1]
if end_time lt 149.9u
  echo "error: the run stopped at $&end_time s"
  quit
end

* Check that ready rises once and stays high
let half = v(vin)[length(v(vin)) - 1] / 2
let t_ready = -1
let ready_low = -1
meas tran t_ready when v(ready)=$&half rise=1
let t_after = t_ready + 1u
meas tran ready_low min v(ready) from=$&t_after to=150u
if t_ready lt 0 or ready_low lt half
  echo "error: ready did not rise, or fell again"
  quit
end

* Check that vint settled within 2 mV before ready rose. The switch to vint then
* shares the charge of vsel with vint, which recovers within a few us
meas tran vint_final avg v(vint) from=140u to=150u
meas tran vsel_final avg v(vsel) from=140u to=150u
let t_check = t_ready - 0.5u
meas tran vint_at_ready find v(vint) at=$&t_check
if abs(vint_at_ready - vint_final) gt 2m
  echo "error: vint was $&vint_at_ready V when ready rose"
  quit
end
let vint_error = abs(v(vint) - vint_final)
meas tran t_settle when vint_error=2m cross=last to=$&t_check

* Time vsel after the switch to vint
let vsel_error = abs(v(vsel) - vsel_final)
meas tran t_sel when vsel_error=2m cross=last
echo "vint_final = $&vint_final"
echo "vsel_final = $&vsel_final"
echo "settle_time = $&t_settle"
echo "ready_time = $&t_ready"
echo "vsel_settle_time = $&t_sel"
.endc
.end
