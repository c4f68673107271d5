Gruldo power-good comparator trip points

.include $ROOT/build/xschem/gruldo_bias.spice
.include $ROOT/build/xschem/gruldo_ladder.spice

* 10 us supply ramp from 0 V
Vin vin 0 pwl(0 0 10u {vdd})

* The core's own bias gives vbp and the power-on reset, as in the macro
Xbias vin 0 vbp vbpc por_n nres pordly gruldo_bias

* vout rises with the supply, then sweeps 1.25 V to 0.95 V and back at 1 mV/us
Vvout vout_source 0 pwl(0 0 10u 1.2 20u 1.25 40u 1.25 340u 0.95 350u 0.95 650u 1.25)
XRsource vout_source vout 0 sky130_fd_pr__res_high_po_5p73 L=1 mult=1
XCload vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224 MF=1

* Ladder with its feedback tap loaded like the amplifier's input
Xladder vout 0 fb tap_rise tap_fall gruldo_ladder
XCfb fb 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1

* Reference through 10 kOhm and 1 pF
Vref_source vref_source 0 0.6
XRref vref_source vref 0 sky130_fd_pr__res_high_po_0p69 L=18.75 mult=1
XCref vref 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1

Xpgcomp vin 0 vbp vref tap_rise tap_fall por_n pg gruldo_pgcomp

* pg pin and the controller's synchroniser input, about 50 fF
XCpg pg 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

.options trtol=1

.control
set num_threads=1
save vin vout pg por_n vbp
tran 100n 650u 0 200n

* Check that the run reached its end, because a window past the end reads zero
let end_time = time[length(time) - 1]
if end_time lt 649.9u
  echo "error: the run stopped at $&end_time s"
  quit
end

* Mark every measure, so that one that finds no event is caught
let half = v(vin)[length(v(vin)) - 1] / 2
let por_level = -1
let pg_start = -1
let fall_level = -1
let t_fall = -1
let rise_level = -1
let t_rise = -1
meas tran por_level find v(por_n) at=39u
meas tran pg_start find v(pg) at=39u
meas tran fall_level find v(vout) when v(pg)=$&half fall=1 from=40u
meas tran t_fall when v(pg)=$&half fall=1 from=40u
meas tran rise_level find v(vout) when v(pg)=$&half rise=1 from=345u
meas tran t_rise when v(pg)=$&half rise=1 from=345u
meas tran vbp avg v(vbp) from=30u to=39u
if fall_level lt 0 or rise_level lt 0 or t_fall lt 0 or t_rise lt 0
  echo "error: pg did not cross half of vin on each sweep"
  quit
end
if por_level lt half or pg_start lt half
  echo "error: por_n or pg not high before the sweep, at $&por_level V and $&pg_start V"
  quit
end

* pg must stay low after the fall and high after the rise, with no second edge
let low_from = t_fall + 5u
let high_from = t_rise + 5u
meas tran pg_low_worst max v(pg) from=$&low_from to=345u
meas tran pg_high_worst min v(pg) from=$&high_from to=650u
if pg_low_worst gt half or pg_high_worst lt half
  echo "error: pg chattered after a trip"
  quit
end

echo "fall = $&fall_level"
echo "rise = $&rise_level"
echo "vbp = $&vbp"
.endc
.end
