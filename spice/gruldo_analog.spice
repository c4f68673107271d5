* Gruldo analog macro: core, pass device, ladder and power-good comparator

.subckt gruldo_analog vin vss vref vout fb gate atest offset_en loop_en leak_en por_n pg g1 nres pordly
Xcore vin vss vref vout fb atest gate offset_en loop_en leak_en vbp por_n g1 nres pordly gruldo_core
Xpass vin vss gate vout gruldo_pass
Xladder vout vss fb tap_rise tap_fall gruldo_ladder
Xpgcomp vin vss vbp vref tap_rise tap_fall por_n pg gruldo_pgcomp
.ends gruldo_analog
