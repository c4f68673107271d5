Gruldo model: ladder

.include header.spice
.include cells.spice

Vout vout 0 dc 1.2 ac 1
Xladder vout 0 fb rise fall gruldo_ladder

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ladder_current = -i(vout)
let tap_op = v(fb)
echo "ladder_current = $&ladder_current"
echo "tap_op = $&tap_op"
ac dec 20 1k 1g
wrdata ladder.dat v(fb)
.endc
.end
