* Gruldo core: bias, error amplifier and test switches

.subckt gruldo_core vin vss vref vout fb atest gate offset_en loop_en leak_en vbp por_n g1 nres pordly
Xbias vin vss vbp vbpc por_n nres pordly gruldo_bias
Xea vin vss vbp vbpc g1 vref vout gate gruldo_ea
Xswitches vin vss fb vout atest g1 gate offset_en loop_en leak_en gruldo_switches
.ends gruldo_core
