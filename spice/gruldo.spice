* Gruldo regulator macro

.include gruldo_core.spice
.include gruldo_analog.spice

.subckt gruldo vin vss vout vref pg atest tck tdi rst_n
Xanalog vin vss vref vout fb gate atest offset_en loop_en leak_en por_n pg g1 nres pordly gruldo_analog
Xctrl tck tdi rst_n por_n pg offset_en loop_en leak_en vin vss gruldo_ctrl
.ends gruldo
