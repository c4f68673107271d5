* A latch and a flip-flop for the netlist_to_spice tests

.subckt tiny_dlxtn D GATE_N VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Q GATE_N VPWR VPB sky130_fd_pr__pfet_01v8 w=420000u l=150000u
.ends

.subckt tiny_dfrtp CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
