v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback and power-good ladder} -300 -520 0 0 0.5 0.5 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vout}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=vss}
C {opin.sym} -300 -320 0 0 {name=p3 lab=fb}
C {opin.sym} -300 -280 0 0 {name=p4 lab=tap_rise}
C {opin.sym} -300 -240 0 0 {name=p5 lab=tap_fall}
T {40 units of 3 kOhm: 10 uA at 1.2 V. 120 kOhm keeps the tap pole near 9 MHz with the input pair on it. 1.41 um, the kit width nearest twice 0.69 um, and 12.835 um long for the resistance of a 0.69 by 5.75 um unit. 3.3 mV of ratio spread at vout, 3 sigma, where 0.69 um units gave 7.5 mV} 0 -460 0 0 0.3 0.3 {}
T {16 units: fall tap at 24/40, 1.000 V} 60 -310 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -300 0 0 {name=Rtop[15:0] L=12.835 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=vout,top[14:0]}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=top[14:0],tap_fall}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=vss}
T {3 units: rise tap at 21/40, 1.143 V} 60 -190 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -180 0 0 {name=Rmid[2:0] L=12.835 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -210 0 0 {name=l4 lab=tap_fall,mid[1:0]}
C {lab_pin.sym} 0 -150 0 0 {name=l5 lab=mid[1:0],tap_rise}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=vss}
T {1 unit: feedback tap at 20/40} 60 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -60 0 0 {name=Rfb L=12.835 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -90 0 0 {name=l7 lab=tap_rise}
C {lab_pin.sym} 0 -30 0 0 {name=l8 lab=fb}
C {lab_pin.sym} -20 -60 0 0 {name=l9 lab=vss}
T {20 units to ground} 60 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 60 0 0 {name=Rbot[19:0] L=12.835 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 30 0 0 {name=l10 lab=fb,bot[18:0]}
C {lab_pin.sym} 0 90 0 0 {name=l11 lab=bot[18:0],vss}
C {lab_pin.sym} -20 60 0 0 {name=l12 lab=vss}
T {Tap wiring, estimated} 200 -460 0 0 0.3 0.3 {}
C {capa.sym} 200 -380 0 0 {name=Cw1 value=8f}
C {lab_pin.sym} 200 -410 0 0 {name=l13 lab=fb}
C {lab_pin.sym} 200 -350 0 0 {name=l14 lab=vss}
C {capa.sym} 280 -380 0 0 {name=Cw2 value=4f}
C {lab_pin.sym} 280 -410 0 0 {name=l15 lab=tap_rise}
C {lab_pin.sym} 280 -350 0 0 {name=l16 lab=vss}
C {capa.sym} 360 -380 0 0 {name=Cw3 value=4f}
C {lab_pin.sym} 360 -410 0 0 {name=l17 lab=tap_fall}
C {lab_pin.sym} 360 -350 0 0 {name=l18 lab=vss}
