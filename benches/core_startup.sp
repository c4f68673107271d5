Gruldo core start-up

* 10 us supply ramp from 0 V
Vin vin 0 pwl(0 0 10u {vdd})

Xcore vin 0 vref vout fb atest gate offset_en loop_en leak_en vbp por_n g1 nres pordly gruldo_core

* Reference through its source impedance
Vref_source vref_source 0 0.6
Rref vref_source vref 10k
Cref vref 0 1p

* Enables held low, as the controller holds them in reset
Voffset offset_en 0 0
Vloop loop_en 0 0
Vleak leak_en 0 0

* Pass device and its gate damping, as in the pass cell
XMP vout gate vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=400 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78
+ nrd=7.25e-4 nrs=7.25e-4 sa=0 sb=0 sd=0 mult=1
XRD damp gate 0 sky130_fd_pr__res_high_po_0p69 L=13.5 mult=1
XCD damp vout sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1

* Feedback ladder of 120 kOhm in two halves, load capacitor and light load
XRtop vout fb 0 sky130_fd_pr__res_high_po_0p69 L=115 mult=1
XRbottom fb 0 0 sky130_fd_pr__res_high_po_0p69 L=115 mult=1
XCload vout 0 sky130_fd_pr__cap_mim_m3_1 W=224 L=224 MF=1
Iload vout 0 pwl(0 0 10u 50u)

* Meter on the test pin
Rmeter atest 0 10meg
Cmeter atest 0 20p

* Power-good comparator's tail and output sources on the bias line
XMT comparator_tail vbp vin vin sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
XM6 0 vbp vin vin sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
XMN comparator_tail comparator_tail 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1

* settle.py also reads vout and pg, and the core has no pg, so por_n stands in for it and
* only bias_ready is kept from its output
Vpg pg por_n 0

.control
set num_threads=1
save vin vout pg nres
tran 10n 40u
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vin) v(vout) v(pg) v(nres)
.endc
.end
