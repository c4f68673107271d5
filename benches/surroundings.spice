* Gruldo bench surroundings

* Reference through its source impedance
Vref_source vref_source 0 0.6
Rref vref_source vref 10k
Cref vref 0 1p

* Reference strap through 50 Ohm, tied to vss unless a run sets ref_int, and the code that
* the controller's state files hold
.param ref_int=0 trim=32
Estrap strap 0 vin 0 {ref_int}
Rstrap strap ref_int 50
Vtrim_code trim_code 0 {trim}

* Tester inputs through 50 Ohm, reset left high
Rtck tck_source tck 50
Rtdi tdi_source tdi 50
Rrst vin rst_n 50

* Meter on the test pin, load on power good
Rmeter atest 0 10meg
Cmeter atest 0 20p
Cpg pg 0 50f

* Load capacitor, 100 pF of cap_mim_m3_1
XCload vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224 MF=1
