* Controller with two enables, a trim code and a strap latch for the ctrl_state tests

.subckt controller tck d1 d2 rst_n ref_int offset_en loop_en ref_sel trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 vin vss
Xc0 tck d1 vss vss vin vin offset_en flop_a
Xc1 tck d2 vss vss vin vin loop_en flop_b
Xc2 offset_en vss vss vin vin spare inverter
Xc3 tck d1 vss vss vin vin trim_0 flop_a
Xc4 tck d1 vss vss vin vin trim_1 flop_a
Xc5 tck d1 vss vss vin vin trim_2 flop_b
Xc6 tck d1 vss vss vin vin trim_3 flop_a
Xc7 tck d1 vss vss vin vin trim_4 flop_a
Xc8 tck d1 rst_n vss vss vin vin trim_5 flop_set
Xc9 ref_int rst_n vss vss vin vin ref_sel latch_n
.ends

* Storage node store_a, the inverse of Q
.subckt flop_a CLK D VGND VNB VPB VPWR Q
X0 Q store_a VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Q store_a VPWR VPB sky130_fd_pr__pfet_01v8 w=840000u l=150000u
X2 loop_a store_a VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 loop_a store_a VPWR VPB sky130_fd_pr__pfet_01v8 w=420000u l=150000u
X4 store_a loop_a VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 store_a loop_a VPWR VPB sky130_fd_pr__pfet_01v8 w=420000u l=150000u
X6 store_a CLK D VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* The same with drain and source of the output stage written the other way
.subckt flop_b CLK D VGND VNB VPB VPWR Q
X0 VGND store_b Q VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VPWR store_b Q VPB sky130_fd_pr__pfet_01v8 w=840000u l=150000u
X2 VGND store_b loop_b VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 VPWR store_b loop_b VPB sky130_fd_pr__pfet_01v8 w=420000u l=150000u
X4 store_b loop_b mid_b VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 mid_b CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X6 store_b loop_b VPWR VPB sky130_fd_pr__pfet_01v8 w=420000u l=150000u
X7 store_b CLK D VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* Two inverters between the loop and Q, so store_s has Q's polarity
.subckt flop_set CLK D SET_B VGND VNB VPB VPWR Q
X0 Q buffer_s VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Q buffer_s VPWR VPB sky130_fd_pr__pfet_01v8 w=840000u l=150000u
X2 buffer_s store_s VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 buffer_s store_s VPWR VPB sky130_fd_pr__pfet_01v8 w=840000u l=150000u
X4 loop_s store_s VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 loop_s store_s VPWR VPB sky130_fd_pr__pfet_01v8 w=420000u l=150000u
X6 store_s loop_s VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X7 store_s loop_s VPWR VPB sky130_fd_pr__pfet_01v8 w=420000u l=150000u
X8 store_s SET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=420000u l=150000u
X9 store_s CLK D VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* Latch open while GATE_N is low, storage node store_l
.subckt latch_n D GATE_N VGND VNB VPB VPWR Q
X0 Q store_l VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Q store_l VPWR VPB sky130_fd_pr__pfet_01v8 w=840000u l=150000u
X2 loop_l store_l VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 loop_l store_l VPWR VPB sky130_fd_pr__pfet_01v8 w=420000u l=150000u
X4 store_l loop_l VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 store_l loop_l VPWR VPB sky130_fd_pr__pfet_01v8 w=420000u l=150000u
X6 store_l GATE_N D VPB sky130_fd_pr__pfet_01v8 w=420000u l=150000u
.ends

.subckt inverter A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=840000u l=150000u
.ends
