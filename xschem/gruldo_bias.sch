v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias, start-up and power-on reset} -400 -900 0 0 0.5 0.5 {}
C {iopin.sym} -400 -780 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -740 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -700 0 0 {name=p3 lab=vbp}
C {opin.sym} -400 -660 0 0 {name=p4 lab=vbpc}
C {opin.sym} -400 -620 0 0 {name=p5 lab=por_n}
C {iopin.sym} -400 -580 0 0 {name=p6 lab=nres}
C {iopin.sym} -400 -540 0 0 {name=p7 lab=pordly}
T {Beta multiplier} 0 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -760 0 0 {name=MP1
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=vbp}
C {lab_pin.sym} -20 -760 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -790 0 1 {name=l3 lab=vin}
C {lab_pin.sym} 20 -760 0 1 {name=l4 lab=vin}
T {Unit device, 1 uA. L=4 for matching and output resistance} 60 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP2
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -570 0 1 {name=l5 lab=vgn}
C {lab_pin.sym} -20 -600 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 20 -630 0 1 {name=l7 lab=vin}
C {lab_pin.sym} 20 -600 0 1 {name=l8 lab=vin}
T {Unit device, copies MP1 into MN1} 60 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 0 0 {name=MN1
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -470 0 1 {name=l9 lab=vgn}
C {lab_pin.sym} -20 -440 0 0 {name=l10 lab=vgn}
C {lab_pin.sym} 20 -410 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -440 0 1 {name=l12 lab=vss}
T {W/L=5 keeps 1 uA near weak inversion} 60 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=MN2[7:0]
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -310 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} -20 -280 0 0 {name=l14 lab=vgn}
C {lab_pin.sym} 20 -250 0 1 {name=l15 lab=nres}
C {lab_pin.sym} 20 -280 0 1 {name=l16 lab=vss}
T {8 copies of MN1, about n VT ln 8 = 73 mV across R1} 60 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -120 0 0 {name=R1[11:0] L=11.75 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -150 0 0 {name=l17 lab=nres,core_mid[10:0]}
C {lab_pin.sym} 0 -90 0 0 {name=l18 lab=core_mid[10:0],vss}
C {lab_pin.sym} -20 -120 0 0 {name=l19 lab=vss}
T {12 units of 6 kOhm, trimmed in length for 1.00 uA at tt} 40 -170 0 0 0.25 0.25 {}
T {Cascode gate} 600 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 -760 0 0 {name=R2[48:0] L=11.75 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -790 0 0 {name=l20 lab=vin,drop_mid[47:0]}
C {lab_pin.sym} 600 -730 0 0 {name=l21 lab=drop_mid[47:0],replica_source}
C {lab_pin.sym} 580 -760 0 0 {name=l22 lab=vss}
T {49 units like R1, so the drop tracks nres: about 0.29 V at 1 uA} 640 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MC1
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -570 0 1 {name=l23 lab=vbpc}
C {lab_pin.sym} 580 -600 0 0 {name=l24 lab=vbpc}
C {lab_pin.sym} 620 -630 0 1 {name=l25 lab=replica_source}
C {lab_pin.sym} 620 -600 0 1 {name=l26 lab=vin}
T {Replica of the W=4 L=1 cascode at 1 uA, body at vin like the cascode} 660 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -440 0 0 {name=MN3
W=5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -470 0 1 {name=l27 lab=vbpc}
C {lab_pin.sym} 580 -440 0 0 {name=l28 lab=vgn}
C {lab_pin.sym} 620 -410 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 620 -440 0 1 {name=l30 lab=vss}
T {Copy of MN1, 1 uA} 660 -490 0 0 0.25 0.25 {}
T {Start-up} 1200 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -760 0 0 {name=MS2[7:0]
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -730 0 1 {name=l31 lab=pull_mid[6:0],start}
C {lab_pin.sym} 1180 -760 0 0 {name=l32 lab=vgn}
C {lab_pin.sym} 1220 -790 0 1 {name=l33 lab=vin,pull_mid[6:0]}
C {lab_pin.sym} 1220 -760 0 1 {name=l34 lab=vin}
T {8 in series, L=80 in all. Gate on vgn, so the pull-up weakens to 20 nA once the core runs} 1260 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -600 0 0 {name=MS3
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -630 0 1 {name=l35 lab=start}
C {lab_pin.sym} 1180 -600 0 0 {name=l36 lab=vgn}
C {lab_pin.sym} 1220 -570 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1220 -600 0 1 {name=l38 lab=vss}
T {Wide, so it overpowers MS2 at every corner once vgn rises} 1260 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -440 0 0 {name=MS1
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -470 0 1 {name=l39 lab=vbp}
C {lab_pin.sym} 1180 -440 0 0 {name=l40 lab=start}
C {lab_pin.sym} 1220 -410 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1220 -440 0 1 {name=l42 lab=vss}
T {Minimum width, pulls vbp down while the core is off} 1260 -490 0 0 0.25 0.25 {}
T {Power-on reset} 1800 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -760 0 0 {name=MD1[1:0]
W=1
L=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -730 0 1 {name=l43 lab=delay_mid[0:0],pordly}
C {lab_pin.sym} 1780 -760 0 0 {name=l44 lab=vbp}
C {lab_pin.sym} 1820 -790 0 1 {name=l45 lab=vin,delay_mid[0:0]}
C {lab_pin.sym} 1820 -760 0 1 {name=l46 lab=vin}
T {2 in series, W=1 L=24 in all, about 70 nA} 1860 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 -600 0 0 {name=CD1 model=cap_mim_m3_1 W=15 L=15.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 0 {name=l47 lab=pordly}
C {lab_pin.sym} 1820 -570 0 0 {name=l48 lab=vss}
T {0.47 pF, 5 us to the MI1 threshold at tt} 1860 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -760 0 0 {name=MI1
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 -730 0 1 {name=l49 lab=por_b}
C {lab_pin.sym} 2180 -760 0 0 {name=l50 lab=pordly}
C {lab_pin.sym} 2220 -790 0 1 {name=l51 lab=vin}
C {lab_pin.sym} 2220 -760 0 1 {name=l52 lab=vin}
T {L=1 limits the crowbar current of the slow input} 2260 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -600 0 0 {name=MI2
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 -630 0 1 {name=l53 lab=por_b}
C {lab_pin.sym} 2180 -600 0 0 {name=l54 lab=pordly}
C {lab_pin.sym} 2220 -570 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2220 -600 0 1 {name=l56 lab=vss}
T {Weaker than MI1, so por_b follows vin at low supply} 2260 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -760 0 0 {name=MI3
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 -730 0 1 {name=l57 lab=por_n}
C {lab_pin.sym} 2580 -760 0 0 {name=l58 lab=por_b}
C {lab_pin.sym} 2620 -790 0 1 {name=l59 lab=vin}
C {lab_pin.sym} 2620 -760 0 1 {name=l60 lab=vin}
T {Weak pull-up, drives only reset inputs} 2660 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -600 0 0 {name=MI4
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 -630 0 1 {name=l61 lab=por_n}
C {lab_pin.sym} 2580 -600 0 0 {name=l62 lab=por_b}
C {lab_pin.sym} 2620 -570 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2620 -600 0 1 {name=l64 lab=vss}
T {Strong pull-down holds por_n low below the pfet threshold} 2660 -650 0 0 0.25 0.25 {}
T {Wiring, estimated} 0 0 0 0 0.3 0.3 {}
C {capa.sym} 40 80 0 0 {name=Cw1 value=8f}
C {lab_pin.sym} 40 50 0 0 {name=l65 lab=vbp}
C {lab_pin.sym} 40 110 0 0 {name=l66 lab=vss}
C {capa.sym} 120 80 0 0 {name=Cw2 value=8f}
C {lab_pin.sym} 120 50 0 0 {name=l67 lab=vbpc}
C {lab_pin.sym} 120 110 0 0 {name=l68 lab=vss}
C {capa.sym} 200 80 0 0 {name=Cw3 value=4f}
C {lab_pin.sym} 200 50 0 0 {name=l69 lab=vgn}
C {lab_pin.sym} 200 110 0 0 {name=l70 lab=vss}
C {capa.sym} 280 80 0 0 {name=Cw4 value=4f}
C {lab_pin.sym} 280 50 0 0 {name=l71 lab=nres}
C {lab_pin.sym} 280 110 0 0 {name=l72 lab=vss}
C {capa.sym} 360 80 0 0 {name=Cw5 value=8f}
C {lab_pin.sym} 360 50 0 0 {name=l73 lab=por_n}
C {lab_pin.sym} 360 110 0 0 {name=l74 lab=vss}
T {Power-up pulse} 3000 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 -760 0 0 {name=CP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 3020 -790 0 0 {name=l75 lab=pup}
C {lab_pin.sym} 3020 -730 0 0 {name=l76 lab=vin}
T {0.1 pF, four times the rest of pup, so pup follows a fast vin rise} 3060 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -600 0 0 {name=MR
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 -630 0 1 {name=l77 lab=pup}
C {lab_pin.sym} 2980 -600 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 3020 -570 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3020 -600 0 1 {name=l80 lab=vss}
T {Clamps pup when vin falls, and leaks it back to 0 V in the off time} 3060 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -440 0 0 {name=MB
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 -470 0 1 {name=l81 lab=pup}
C {lab_pin.sym} 2980 -440 0 0 {name=l82 lab=vgn}
C {lab_pin.sym} 3020 -410 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 3020 -440 0 1 {name=l84 lab=vss}
T {Bleed, about 80 nA once the core runs} 3060 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -760 0 0 {name=MDR
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3620 -790 0 1 {name=l85 lab=pordly}
C {lab_pin.sym} 3580 -760 0 0 {name=l86 lab=pup}
C {lab_pin.sym} 3620 -730 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3620 -760 0 1 {name=l88 lab=vss}
T {Empties CD1, so the delay restarts from 0 V} 3660 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 -600 0 0 {name=MPR
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3620 -630 0 1 {name=l89 lab=por_n}
C {lab_pin.sym} 3580 -600 0 0 {name=l90 lab=pup}
C {lab_pin.sym} 3620 -570 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 3620 -600 0 1 {name=l92 lab=vss}
T {Low threshold, so it overpowers MI3 with pup at 0.5 V and vin at 0.8 V} 3660 -650 0 0 0.25 0.25 {}
C {capa.sym} 440 80 0 0 {name=Cw6 value=5f}
C {lab_pin.sym} 440 50 0 0 {name=l93 lab=pup}
C {lab_pin.sym} 440 110 0 0 {name=l94 lab=vss}
