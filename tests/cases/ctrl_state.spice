* Controller with two enables for the ctrl_state tests

.subckt two_modes tck d1 d2 offset_en loop_en vin vss
Xc0 tck d1 vss vss vin vin offset_en flop_a
Xc1 tck d2 vss vss vin vin loop_en flop_b
Xc2 offset_en vss vss vin vin spare inverter
.ends

.subckt flop_a CLK D VGND VNB VPB VPWR Q
X0 Q store_a VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Q store_a VPWR VPB sky130_fd_pr__pfet_01v8 w=840000u l=150000u
X2 store_a D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt flop_b CLK D VGND VNB VPB VPWR Q
X0 VGND store_b Q VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VPWR store_b Q VPB sky130_fd_pr__pfet_01v8 w=840000u l=150000u
.ends

.subckt inverter A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=840000u l=150000u
.ends
