* Gruldo macro with a probe at the tap

.subckt gruldo vin vss vout vref pg atest tck tdi rst_n ref_int
Xcore vin vss vsel vout fb atest gate offset_en loop_en leak_en vbp por_n g1 nres pordly gruldo_core
Xpass vin vss gate vout gruldo_pass
Xladder vout vss fb_ladder tap_rise tap_fall gruldo_ladder
* Probe between the ladder tap and the tap switch
Vprobe fb fb_ladder dc 0 ac 1
Iprobe 0 fb dc 0 ac 0
Xpgcomp vin vss vbp vsel tap_rise tap_fall por_n pg_raw gruldo_pgcomp
Xref vin vss ref_sel trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 vref vint vsel ref_ready gruldo_ref
Xctrl tck tdi rst_n por_n pg_raw ref_int ref_ready pg offset_en loop_en leak_en ref_sel trim_0 trim_1 trim_2
+ trim_3 trim_4 trim_5
+ vin vss gruldo_ctrl
.ends gruldo
