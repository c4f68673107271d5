* Gruldo regulator macro

.include gruldo_core.spice
.include gruldo_analog.spice

.subckt gruldo vin vss vout vref pg atest tck tdi rst_n ref_int
Xanalog vin vss vsel vout fb gate atest offset_en loop_en leak_en por_n pg_raw g1 nres pordly gruldo_analog
Xref vin vss ref_sel trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 vref vint vsel ref_ready gruldo_ref
Xctrl tck tdi rst_n por_n pg_raw ref_int ref_ready pg offset_en loop_en leak_en ref_sel trim_0 trim_1 trim_2
+ trim_3 trim_4 trim_5
+ vin vss gruldo_ctrl
.ends gruldo
