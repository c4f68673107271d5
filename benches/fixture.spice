* Gruldo bench fixture

.include surroundings.spice

Xdut vin 0 vout vref pg atest tck tdi rst_n ref_int gruldo
