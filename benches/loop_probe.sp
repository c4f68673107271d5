Gruldo loop gain in normal mode, probe at the tap

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/gruldo_bias.spice
.include ../build/xschem/gruldo_ea.spice
.include ../build/xschem/gruldo_switches.spice
.include ../build/xschem/gruldo_pass.spice
.include ../build/xschem/gruldo_ladder.spice
.include ../build/xschem/gruldo_pgcomp.spice
.include ../build/ctrl/gruldo_ctrl.spice
.include ../spice/gruldo_core.spice
.include ../build/ctrl/state_normal.spice
.param vdd=1.8 iload=50u
.temp 27

* Top level with a probe source between the ladder tap and the tap switch
.subckt gruldo_probe vin vss vout vref pg atest tck tdi rst_n
Xcore vin vss vref vout fb atest gate offset_en loop_en leak_en vbp por_n gruldo_core
Xpass vin vss gate vout gruldo_pass
Xladder vout vss fb_ladder tap_rise tap_fall gruldo_ladder
Vprobe fb fb_ladder dc 0 ac 1
Iprobe 0 fb dc 0 ac 0
Xpgcomp vin vss vbp vref tap_rise tap_fall por_n pg gruldo_pgcomp
Xctrl tck tdi rst_n por_n pg offset_en loop_en leak_en vin vss gruldo_ctrl
.ends gruldo_probe

.include surroundings.spice
Vtck tck_source 0 0
Vtdi tdi_source 0 0
Vin vin 0 {vdd}
Iload vout 0 {iload}
Xdut vin 0 vout vref pg atest tck tdi rst_n gruldo_probe

.control
set num_threads=1
foreach load 50u 5m
  alterparam iload = $load
  reset

  * Inject voltage, then current (Middlebrook)
  alter @v.xdut.vprobe[acmag] = 1
  alter @i.xdut.iprobe[acmag] = 0
  ac dec 40 1k 1g
  let tv = -v(xdut.fb_ladder) / v(xdut.fb)
  set voltage_plot = $curplot
  alter @v.xdut.vprobe[acmag] = 0
  alter @i.xdut.iprobe[acmag] = 1
  ac dec 40 1k 1g
  let ti = -i(v.xdut.vprobe) / (1 - i(v.xdut.vprobe))
  let gain = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  meas ac crossover when gain_db=0 cross=last
  meas ac phase_cross find phase when gain_db=0 cross=last
  let pm = 180 + phase_cross
  echo "iload $load: normal-mode pm = $&pm deg at $&crossover Hz"
end
.endc
.end
