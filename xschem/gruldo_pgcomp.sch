v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-good comparator} -300 -820 0 0 0.5 0.5 {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=vin}
C {iopin.sym} -300 -660 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -620 0 0 {name=p3 lab=vbp}
C {ipin.sym} -300 -580 0 0 {name=p4 lab=vref}
C {ipin.sym} -300 -540 0 0 {name=p5 lab=tap_rise}
C {ipin.sym} -300 -500 0 0 {name=p6 lab=tap_fall}
C {ipin.sym} -300 -460 0 0 {name=p7 lab=por_n}
C {opin.sym} -300 -420 0 0 {name=p8 lab=pg}
T {Tap select: tap_rise while pg is low, tap_fall while pg is high} 0 -820 0 0 0.3 0.3 {}
T {Switches at minimum size to keep charge off the 60 kOhm taps. sel and sel_b are one gate apart, so the n and p kicks cancel on vtap.} 0 -790 0 0 0.3 0.3 {}
T {Select inverters at minimum size: four switch gates are their only load} 1000 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 -700 0 0 {name=MNR
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 60 -730 0 1 {name=l1 lab=tap_rise}
C {lab_pin.sym} 20 -700 0 0 {name=l2 lab=sel_b}
C {lab_pin.sym} 60 -670 0 1 {name=l3 lab=vtap}
C {lab_pin.sym} 60 -700 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=MPR
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -730 0 1 {name=l5 lab=tap_rise}
C {lab_pin.sym} 180 -700 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 220 -670 0 1 {name=l7 lab=vtap}
C {lab_pin.sym} 220 -700 0 1 {name=l8 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 360 -700 0 0 {name=MNF
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 -730 0 1 {name=l9 lab=tap_fall}
C {lab_pin.sym} 340 -700 0 0 {name=l10 lab=sel}
C {lab_pin.sym} 380 -670 0 1 {name=l11 lab=vtap}
C {lab_pin.sym} 380 -700 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 -700 0 0 {name=MPF
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 -730 0 1 {name=l13 lab=tap_fall}
C {lab_pin.sym} 500 -700 0 0 {name=l14 lab=sel_b}
C {lab_pin.sym} 540 -670 0 1 {name=l15 lab=vtap}
C {lab_pin.sym} 540 -700 0 1 {name=l16 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 760 -720 0 0 {name=MPS
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 -750 0 1 {name=l17 lab=vin}
C {lab_pin.sym} 740 -720 0 0 {name=l18 lab=pg_b}
C {lab_pin.sym} 780 -690 0 1 {name=l19 lab=sel}
C {lab_pin.sym} 780 -720 0 1 {name=l20 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 760 -640 0 0 {name=MNS
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 780 -670 0 1 {name=l21 lab=sel}
C {lab_pin.sym} 740 -640 0 0 {name=l22 lab=pg_b}
C {lab_pin.sym} 780 -610 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 780 -640 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 920 -720 0 0 {name=MPT
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 940 -750 0 1 {name=l25 lab=vin}
C {lab_pin.sym} 900 -720 0 0 {name=l26 lab=sel}
C {lab_pin.sym} 940 -690 0 1 {name=l27 lab=sel_b}
C {lab_pin.sym} 940 -720 0 1 {name=l28 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 920 -640 0 0 {name=MNT
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 940 -670 0 1 {name=l29 lab=sel_b}
C {lab_pin.sym} 900 -640 0 0 {name=l30 lab=sel}
C {lab_pin.sym} 940 -610 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 940 -640 0 1 {name=l32 lab=vss}
T {Input stage, 1 uA tail} 0 -580 0 0 0.3 0.3 {}
T {Tail W=4 L=4: the 1 uA bias unit} 0 -550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -460 0 0 {name=MT
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 60 -490 0 1 {name=l33 lab=vin}
C {lab_pin.sym} 20 -460 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 60 -430 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 60 -460 0 1 {name=l36 lab=vin}
T {Pair pfet_01v8_lvt W=40 L=1 nf=8, body on tail. The plain pfet_01v8 needs 0.9 V source-gate at ss and -20 C and starves the tail at 1.62 V.
The lvt matches worse, so 40 um2 each holds the falling trip within 14 mV (3 sigma) at vout.
A larger gate drags more charge out of the taps at each pg edge (about 4 mV at fb now).} 0 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -460 0 0 {name=M1
W=40
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -490 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 180 -460 0 0 {name=l38 lab=vtap}
C {lab_pin.sym} 220 -430 0 1 {name=l39 lab=mirror}
C {lab_pin.sym} 220 -460 0 1 {name=l40 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -460 0 0 {name=M2
W=40
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 -490 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 340 -460 0 0 {name=l42 lab=vref}
C {lab_pin.sym} 380 -430 0 1 {name=l43 lab=out1}
C {lab_pin.sym} 380 -460 0 1 {name=l44 lab=tail}
T {Mirror W=4 L=4: 16 um2 each for matching} 0 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -280 0 0 {name=M3
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -310 0 1 {name=l45 lab=mirror}
C {lab_pin.sym} 180 -280 0 0 {name=l46 lab=mirror}
C {lab_pin.sym} 220 -250 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 220 -280 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 -280 0 0 {name=M4
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 380 -310 0 1 {name=l49 lab=out1}
C {lab_pin.sym} 340 -280 0 0 {name=l50 lab=mirror}
C {lab_pin.sym} 380 -250 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 380 -280 0 1 {name=l52 lab=vss}
T {Gain stage, 1 uA} 600 -580 0 0 0.3 0.3 {}
T {M6 W=4 L=4: the 1 uA bias unit} 700 -490 0 0 0.3 0.3 {}
T {M5 W=8 L=4 nf=2: two mirror units at the mirror's current density.
out1 then equals the mirror node at the trip, which removes the systematic offset from the pair's output conductance.} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -460 0 0 {name=M6
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 -490 0 1 {name=l53 lab=vin}
C {lab_pin.sym} 620 -460 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 660 -430 0 1 {name=l55 lab=out2}
C {lab_pin.sym} 660 -460 0 1 {name=l56 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 640 -280 0 0 {name=M5
W=8
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 -310 0 1 {name=l57 lab=out2}
C {lab_pin.sym} 620 -280 0 0 {name=l58 lab=out1}
C {lab_pin.sym} 660 -250 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 660 -280 0 1 {name=l60 lab=vss}
T {Restoring inverter, L=1 to limit crossover current} 900 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -460 0 0 {name=MPC
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 960 -490 0 1 {name=l61 lab=vin}
C {lab_pin.sym} 920 -460 0 0 {name=l62 lab=out2}
C {lab_pin.sym} 960 -430 0 1 {name=l63 lab=cmp}
C {lab_pin.sym} 960 -460 0 1 {name=l64 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 940 -380 0 0 {name=MNC
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 960 -410 0 1 {name=l65 lab=cmp}
C {lab_pin.sym} 920 -380 0 0 {name=l66 lab=out2}
C {lab_pin.sym} 960 -350 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 960 -380 0 1 {name=l68 lab=vss}
T {Gate with por_n} 1100 -580 0 0 0.3 0.3 {}
T {por_n low holds pg_b at vin through MPP, whatever the comparator does.
MPP W=1 so it takes pg_b up from the lowest vin during power-up.} 1100 -550 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -460 0 0 {name=MPA
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 -490 0 1 {name=l69 lab=vin}
C {lab_pin.sym} 1120 -460 0 0 {name=l70 lab=cmp}
C {lab_pin.sym} 1160 -430 0 1 {name=l71 lab=pg_b}
C {lab_pin.sym} 1160 -460 0 1 {name=l72 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -460 0 0 {name=MPP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -490 0 1 {name=l73 lab=vin}
C {lab_pin.sym} 1280 -460 0 0 {name=l74 lab=por_n}
C {lab_pin.sym} 1320 -430 0 1 {name=l75 lab=pg_b}
C {lab_pin.sym} 1320 -460 0 1 {name=l76 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -340 0 0 {name=MNA
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 -370 0 1 {name=l77 lab=pg_b}
C {lab_pin.sym} 1120 -340 0 0 {name=l78 lab=cmp}
C {lab_pin.sym} 1160 -310 0 1 {name=l79 lab=nand_mid}
C {lab_pin.sym} 1160 -340 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -260 0 0 {name=MNP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 -290 0 1 {name=l81 lab=nand_mid}
C {lab_pin.sym} 1120 -260 0 0 {name=l82 lab=por_n}
C {lab_pin.sym} 1160 -230 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1160 -260 0 1 {name=l84 lab=vss}
T {Output driver for the 50 fF pin and a flip-flop input, p twice n for even edges} 1500 -580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -460 0 0 {name=MPO
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1560 -490 0 1 {name=l85 lab=vin}
C {lab_pin.sym} 1520 -460 0 0 {name=l86 lab=pg_b}
C {lab_pin.sym} 1560 -430 0 1 {name=l87 lab=pg}
C {lab_pin.sym} 1560 -460 0 1 {name=l88 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -380 0 0 {name=MNO
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1560 -410 0 1 {name=l89 lab=pg}
C {lab_pin.sym} 1520 -380 0 0 {name=l90 lab=pg_b}
C {lab_pin.sym} 1560 -350 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1560 -380 0 1 {name=l92 lab=vss}
T {Hysteresis at the pair, about 25 nA from a 1/40 bias unit} 1800 -580 0 0 0.3 0.3 {}
T {Steered into the mirror diode while pg is high and into out1 while pg is low, it sets the trips about 10 mV inside 1.00 V falling and 1.14 V rising. The taps alone trip at 1.000 V and 1.143 V, and the comparator's delay then leaves pg high with vout under 1.00 V.} 1800 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -460 0 0 {name=MH
W=0.42
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -490 0 1 {name=l105 lab=vin}
C {lab_pin.sym} 1780 -460 0 0 {name=l106 lab=vbp}
C {lab_pin.sym} 1820 -430 0 1 {name=l107 lab=hyst}
C {lab_pin.sym} 1820 -460 0 1 {name=l108 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -460 0 0 {name=MHF
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1980 -490 0 1 {name=l109 lab=hyst}
C {lab_pin.sym} 1940 -460 0 0 {name=l110 lab=sel_b}
C {lab_pin.sym} 1980 -430 0 1 {name=l111 lab=mirror}
C {lab_pin.sym} 1980 -460 0 1 {name=l112 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -460 0 0 {name=MHR
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2140 -490 0 1 {name=l113 lab=hyst}
C {lab_pin.sym} 2100 -460 0 0 {name=l114 lab=sel}
C {lab_pin.sym} 2140 -430 0 1 {name=l115 lab=out1}
C {lab_pin.sym} 2140 -460 0 1 {name=l116 lab=vin}
T {Wire estimates} 0 -100 0 0 0.3 0.3 {}
C {capa.sym} 40 -20 0 0 {name=Cw1 value=5f}
C {lab_pin.sym} 40 -50 0 0 {name=l95 lab=vtap}
C {lab_pin.sym} 40 10 0 0 {name=l96 lab=vss}
C {capa.sym} 120 -20 0 0 {name=Cw2 value=3f}
C {lab_pin.sym} 120 -50 0 0 {name=l97 lab=out1}
C {lab_pin.sym} 120 10 0 0 {name=l98 lab=vss}
C {capa.sym} 200 -20 0 0 {name=Cw3 value=3f}
C {lab_pin.sym} 200 -50 0 0 {name=l99 lab=out2}
C {lab_pin.sym} 200 10 0 0 {name=l100 lab=vss}
C {capa.sym} 280 -20 0 0 {name=Cw4 value=3f}
C {lab_pin.sym} 280 -50 0 0 {name=l101 lab=pg_b}
C {lab_pin.sym} 280 10 0 0 {name=l102 lab=vss}
C {capa.sym} 360 -20 0 0 {name=Cw5 value=10f}
C {lab_pin.sym} 360 -50 0 0 {name=l103 lab=pg}
C {lab_pin.sym} 360 10 0 0 {name=l104 lab=vss}
