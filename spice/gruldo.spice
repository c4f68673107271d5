* Gruldo regulator macro

.include gruldo_core.spice

.subckt gruldo vin vss vout vref pg atest tck tdi rst_n
Xcore vin vss vref vout fb atest gate offset_en loop_en leak_en vbp por_n g1 nres pordly gruldo_core
Xpass vin vss gate vout gruldo_pass
Xladder vout vss fb tap_rise tap_fall gruldo_ladder
Xpgcomp vin vss vbp vref tap_rise tap_fall por_n pg gruldo_pgcomp
Xctrl tck tdi rst_n por_n pg offset_en loop_en leak_en vin vss gruldo_ctrl
.ends gruldo
