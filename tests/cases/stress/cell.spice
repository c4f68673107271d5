* cell, extracted, with its inner net renamed as signoff names it
.subckt cell vin vbp out vss
X0 mid vbp vin vin sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X1 out vbp vin vin sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=4
X2 vin vbp out vin sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58
+ as=0.58 ps=4.29 w=4 l=4 sa=0 sb=0
X3 mid out vss sky130_fd_pr__res_high_po_0p69 l=11.75
X4 out vss sky130_fd_pr__cap_mim_m3_1 l=18.5 w=18.5
C0 mid vss 1.2f
.ends
.subckt other a b
X0 a b a a sky130_fd_pr__pfet_01v8 w=4 l=4
.ends
