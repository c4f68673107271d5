v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trimmed reference} -600 -1500 0 0 0.5 0.5 {}
C {iopin.sym} -600 -1400 0 0 {name=p1 lab=vin}
C {iopin.sym} -600 -1360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1320 0 0 {name=p3 lab=ref_sel}
C {ipin.sym} -600 -1280 0 0 {name=p4 lab=trim0}
C {ipin.sym} -600 -1240 0 0 {name=p5 lab=trim1}
C {ipin.sym} -600 -1200 0 0 {name=p6 lab=trim2}
C {ipin.sym} -600 -1160 0 0 {name=p7 lab=trim3}
C {ipin.sym} -600 -1120 0 0 {name=p8 lab=trim4}
C {ipin.sym} -600 -1080 0 0 {name=p9 lab=trim5}
C {iopin.sym} -600 -1040 0 0 {name=p10 lab=vref}
C {opin.sym} -600 -1000 0 0 {name=p11 lab=vint}
C {opin.sym} -600 -960 0 0 {name=p12 lab=vsel}
C {opin.sym} -600 -920 0 0 {name=p13 lab=ready}
T {Current sources} 0 -1500 0 0 0.4 0.4 {}
T {Four W=2 L=16 lvt units a branch, about 0.9 uA. lvt keeps vgp above the amplifier's floor at ss, 1.62 V, -20 C; 128 um2 a branch for the output branch's match} 0 -1470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1360 0 0 {name=MPA[3:0]
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -1330 0 1 {name=l1 lab=drain_a}
C {lab_pin.sym} -20 -1360 0 0 {name=l2 lab=vgp}
C {lab_pin.sym} 20 -1390 0 1 {name=l3 lab=vin}
C {lab_pin.sym} 20 -1360 0 1 {name=l4 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -1360 0 0 {name=MPB[3:0]
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -1330 0 1 {name=l5 lab=drain_b}
C {lab_pin.sym} 380 -1360 0 0 {name=l6 lab=vgp}
C {lab_pin.sym} 420 -1390 0 1 {name=l7 lab=vin}
C {lab_pin.sym} 420 -1360 0 1 {name=l8 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -1360 0 0 {name=MPO[3:0]
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 -1330 0 1 {name=l9 lab=drain_o}
C {lab_pin.sym} 780 -1360 0 0 {name=l10 lab=vgp}
C {lab_pin.sym} 820 -1390 0 1 {name=l11 lab=vin}
C {lab_pin.sym} 820 -1360 0 1 {name=l12 lab=vin}
T {One unit: bias copy} 1200 -1470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -1360 0 0 {name=MPS
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -1330 0 1 {name=l13 lab=drain_s}
C {lab_pin.sym} 1180 -1360 0 0 {name=l14 lab=vgp}
C {lab_pin.sym} 1220 -1390 0 1 {name=l15 lab=vin}
C {lab_pin.sym} 1220 -1360 0 1 {name=l16 lab=vin}
T {Cascodes, W=4 L=1 lvt a branch} 0 -1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1200 0 0 {name=MCA
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -1170 0 1 {name=l17 lab=top_a}
C {lab_pin.sym} -20 -1200 0 0 {name=l18 lab=vcas}
C {lab_pin.sym} 20 -1230 0 1 {name=l19 lab=drain_a}
C {lab_pin.sym} 20 -1200 0 1 {name=l20 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -1200 0 0 {name=MCB
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -1170 0 1 {name=l21 lab=top_b}
C {lab_pin.sym} 380 -1200 0 0 {name=l22 lab=vcas}
C {lab_pin.sym} 420 -1230 0 1 {name=l23 lab=drain_b}
C {lab_pin.sym} 420 -1200 0 1 {name=l24 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -1200 0 0 {name=MCO
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 -1170 0 1 {name=l25 lab=tap[63]}
C {lab_pin.sym} 780 -1200 0 0 {name=l26 lab=vcas}
C {lab_pin.sym} 820 -1230 0 1 {name=l27 lab=drain_o}
C {lab_pin.sym} 820 -1200 0 1 {name=l28 lab=vin}
T {Bias copy, cascoded like the branches at a quarter of their width and current} 1200 -1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -1200 0 0 {name=MCS
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -1170 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 1180 -1200 0 0 {name=l30 lab=vcas}
C {lab_pin.sym} 1220 -1230 0 1 {name=l31 lab=drain_s}
C {lab_pin.sym} 1220 -1200 0 1 {name=l32 lab=vin}
T {Tail bias, W/L=1} 1200 -1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -1040 0 0 {name=MNS
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -1070 0 1 {name=l33 lab=vbn}
C {lab_pin.sym} 1180 -1040 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 1220 -1010 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 -1040 0 1 {name=l36 lab=vss}
T {Branches} 0 -1090 0 0 0.4 0.4 {}
T {Unit pnp} 40 -1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 -1000 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 -1030 0 1 {name=l37 lab=top_a}
C {lab_pin.sym} -20 -1000 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 20 -970 0 1 {name=l39 lab=vss}
T {24 units, one instance each: the kit's mult moves only mismatch} 440 -870 0 0 0.25 0.25 {}
C {sky130_fd_pr/pnp_05v5.sym} 400 -840 0 0 {name=Q2[23:0]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 420 -870 0 1 {name=l40 lab=emitter_b}
C {lab_pin.sym} 380 -840 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 420 -810 0 1 {name=l42 lab=vss}
T {Resistor units: res_high_po_0p69, L=24, 12 kOhm. 0.69 um is the narrowest width with its own matching data, and half the area of 1.41 um for the 3.6 MOhm in all. Half-length units set the R2 to R1 ratio in steps of 0.8%, about 10 K of zero-TC temperature} 0 -760 0 0 0.25 0.25 {}
T {R1, 16 units} 440 -1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -1000 0 0 {name=R1[15:0] L=24 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -1030 0 0 {name=l43 lab=top_b,r1_mid[14:0]}
C {lab_pin.sym} 400 -970 0 0 {name=l44 lab=r1_mid[14:0],emitter_b}
C {lab_pin.sym} 380 -1000 0 0 {name=l45 lab=vss}
T {R2, 113 units a branch: zero TC near 45 C} -200 -1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -200 -1000 0 0 {name=R2A[112:0] L=24 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -1030 0 0 {name=l46 lab=top_a,r2a_mid[111:0]}
C {lab_pin.sym} -200 -970 0 0 {name=l47 lab=r2a_mid[111:0],vss}
C {lab_pin.sym} -220 -1000 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 -1000 0 0 {name=R2B[112:0] L=24 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1030 0 0 {name=l49 lab=top_b,r2b_mid[111:0]}
C {lab_pin.sym} 200 -970 0 0 {name=l50 lab=r2b_mid[111:0],vss}
C {lab_pin.sym} 180 -1000 0 0 {name=l51 lab=vss}
T {R3 below the taps, 48 units and 12 steps: 0.600 V at code 32} 840 -870 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 -840 0 0 {name=RL[11:0] L=2.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -870 0 0 {name=l52 lab=tap[0],low[11:1]}
C {lab_pin.sym} 800 -810 0 0 {name=l53 lab=low[11:0]}
C {lab_pin.sym} 780 -840 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 -720 0 0 {name=R3[47:0] L=24 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -750 0 0 {name=l266 lab=low[0],r3_mid[46:0]}
C {lab_pin.sym} 800 -690 0 0 {name=l267 lab=r3_mid[46:0],vss}
C {lab_pin.sym} 780 -720 0 0 {name=l268 lab=vss}
T {63 steps of 1.6 kOhm, 1.6 mV each at vint. Short units of the same width} 840 -1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 -1000 0 0 {name=RS[62:0] L=2.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -1030 0 0 {name=l55 lab=tap[63:1]}
C {lab_pin.sym} 800 -970 0 0 {name=l56 lab=tap[62:0]}
C {lab_pin.sym} 780 -1000 0 0 {name=l57 lab=vss}
T {Amplifier} 0 -680 0 0 0.4 0.4 {}
T {Loads at the branch units' current density, so dl sits at vgp over temperature. Two W=4 L=16 in series each (the kit's lvt pfet stops at L=20), 128 um2 for their share of the offset} 0 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -560 0 0 {name=MAL1[1:0]
W=4
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -530 0 1 {name=l58 lab=load_mid1,dl}
C {lab_pin.sym} -20 -560 0 0 {name=l59 lab=dl}
C {lab_pin.sym} 20 -590 0 1 {name=l60 lab=vin,load_mid1}
C {lab_pin.sym} 20 -560 0 1 {name=l61 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -560 0 0 {name=MAL2[1:0]
W=4
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -530 0 1 {name=l62 lab=load_mid2,vgp}
C {lab_pin.sym} 380 -560 0 0 {name=l63 lab=dl}
C {lab_pin.sym} 420 -590 0 1 {name=l64 lab=vin,load_mid2}
C {lab_pin.sym} 420 -560 0 1 {name=l65 lab=vin}
T {lvt pair, 200 um2 each. Inputs near 0.75 V at -20 C leave the tail 0.3 V} 0 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=MA1
W=20
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l66 lab=dl}
C {lab_pin.sym} -20 -400 0 0 {name=l67 lab=top_b}
C {lab_pin.sym} 20 -370 0 1 {name=l68 lab=tail}
C {lab_pin.sym} 20 -400 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -400 0 0 {name=MA2
W=20
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -430 0 1 {name=l70 lab=vgp}
C {lab_pin.sym} 380 -400 0 0 {name=l71 lab=top_a}
C {lab_pin.sym} 420 -370 0 1 {name=l72 lab=tail}
C {lab_pin.sym} 420 -400 0 1 {name=l73 lab=vss}
T {Tail, two copies of MNS, 0.46 uA: vgp slews back from the start-up's pull in a few us} 240 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -240 0 0 {name=MAT[1:0]
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -270 0 1 {name=l74 lab=tail}
C {lab_pin.sym} 180 -240 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 220 -210 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 220 -240 0 1 {name=l77 lab=vss}
T {Compensation, about 9 pF from vgp to vin: 65 to 110 kHz unity gain and at least 60 degrees, below the mirror and branch poles near 200 kHz. lvt, so the 0.6 to 0.9 V across it keeps it inverted. To vin, so vgp follows supply ripple} 840 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -560 0 0 {name=MCC[3:0]
W=16
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 -530 0 1 {name=l78 lab=vin}
C {lab_pin.sym} 780 -560 0 0 {name=l79 lab=vgp}
C {lab_pin.sym} 820 -590 0 1 {name=l80 lab=vin}
C {lab_pin.sym} 820 -560 0 1 {name=l81 lab=vin}
T {Start-up} 1600 -1500 0 0 0.4 0.4 {}
T {4 in series, L=40 in all. Gate on vbn, so the pull-up weakens once the core runs} 1640 -1470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1360 0 0 {name=MS1[3:0]
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -1330 0 1 {name=l82 lab=kick_mid[2:0],kick}
C {lab_pin.sym} 1580 -1360 0 0 {name=l83 lab=vbn}
C {lab_pin.sym} 1620 -1390 0 1 {name=l84 lab=vin,kick_mid[2:0]}
C {lab_pin.sym} 1620 -1360 0 1 {name=l85 lab=vin}
T {Releases kick once top_a nears a pnp's turn-on} 1640 -1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1200 0 0 {name=MS2
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -1230 0 1 {name=l86 lab=kick}
C {lab_pin.sym} 1580 -1200 0 0 {name=l87 lab=top_a}
C {lab_pin.sym} 1620 -1170 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1620 -1200 0 1 {name=l89 lab=vss}
T {Pulls vgp down while kick is high. Four L=10 in series: a few uA, so the core comes up without a large overshoot. Kept off L=20, where the kit's ss models at W=0.42 stop ngspice (negative pclm)} 1640 -1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -1040 0 0 {name=MS3[3:0]
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -1070 0 1 {name=l90 lab=vgp,start_mid[2:0]}
C {lab_pin.sym} 1580 -1040 0 0 {name=l91 lab=kick}
C {lab_pin.sym} 1620 -1010 0 1 {name=l92 lab=start_mid[2:0],vss}
C {lab_pin.sym} 1620 -1040 0 1 {name=l93 lab=vss}
T {Ready} 2000 -1500 0 0 0.4 0.4 {}
T {W=0.42 L=16, about 50 nA: charges up once the core runs} 2040 -1470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -1360 0 0 {name=MPR
W=0.42
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 -1330 0 1 {name=l94 lab=up}
C {lab_pin.sym} 1980 -1360 0 0 {name=l95 lab=vgp}
C {lab_pin.sym} 2020 -1390 0 1 {name=l96 lab=vin}
C {lab_pin.sym} 2020 -1360 0 1 {name=l97 lab=vin}
T {Clears up at once while kick is high} 2040 -1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1200 0 0 {name=MR2
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -1230 0 1 {name=l98 lab=up}
C {lab_pin.sym} 1980 -1200 0 0 {name=l99 lab=kick}
C {lab_pin.sym} 2020 -1170 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 2020 -1200 0 1 {name=l101 lab=vss}
T {MOS capacitor, about 1.9 pF: ready follows the core start by about 15 us, after vint has settled} 2040 -1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -1040 0 0 {name=MRC
W=15
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -1070 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1980 -1040 0 0 {name=l103 lab=up}
C {lab_pin.sym} 2020 -1010 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 2020 -1040 0 1 {name=l105 lab=vss}
T {Long devices limit the crowbar current on the slow edge. The pfet is the stronger, so ready_n follows vin at low supply} 2440 -1470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -1360 0 0 {name=MRI1P
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -1330 0 1 {name=l106 lab=ready_n}
C {lab_pin.sym} 2380 -1360 0 0 {name=l107 lab=up}
C {lab_pin.sym} 2420 -1390 0 1 {name=l108 lab=vin}
C {lab_pin.sym} 2420 -1360 0 1 {name=l109 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -1200 0 0 {name=MRI1N
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -1230 0 1 {name=l110 lab=ready_n}
C {lab_pin.sym} 2380 -1200 0 0 {name=l111 lab=up}
C {lab_pin.sym} 2420 -1170 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 2420 -1200 0 1 {name=l113 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -1360 0 0 {name=MRI2P
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -1330 0 1 {name=l114 lab=ready_select}
C {lab_pin.sym} 2780 -1360 0 0 {name=l115 lab=ready_n}
C {lab_pin.sym} 2820 -1390 0 1 {name=l116 lab=vin}
C {lab_pin.sym} 2820 -1360 0 1 {name=l117 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -1200 0 0 {name=MRI2N
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -1230 0 1 {name=l118 lab=ready_select}
C {lab_pin.sym} 2780 -1200 0 0 {name=l119 lab=ready_n}
C {lab_pin.sym} 2820 -1170 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 2820 -1200 0 1 {name=l121 lab=vss}
T {Reference select: vint when ref_sel and ready, else the pin} 2000 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -760 0 0 {name=MG1P
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -730 0 1 {name=l122 lab=sel_n}
C {lab_pin.sym} 1980 -760 0 0 {name=l123 lab=ref_sel}
C {lab_pin.sym} 2020 -790 0 1 {name=l124 lab=vin}
C {lab_pin.sym} 2020 -760 0 1 {name=l125 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -760 0 0 {name=MG2P
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 -730 0 1 {name=l126 lab=sel_n}
C {lab_pin.sym} 2180 -760 0 0 {name=l127 lab=ready_select}
C {lab_pin.sym} 2220 -790 0 1 {name=l128 lab=vin}
C {lab_pin.sym} 2220 -760 0 1 {name=l129 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -600 0 0 {name=MG1N
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -630 0 1 {name=l130 lab=sel_n}
C {lab_pin.sym} 1980 -600 0 0 {name=l131 lab=ref_sel}
C {lab_pin.sym} 2020 -570 0 1 {name=l132 lab=nand_mid}
C {lab_pin.sym} 2020 -600 0 1 {name=l133 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -480 0 0 {name=MG2N
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -510 0 1 {name=l134 lab=nand_mid}
C {lab_pin.sym} 1980 -480 0 0 {name=l135 lab=ready_select}
C {lab_pin.sym} 2020 -450 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 2020 -480 0 1 {name=l137 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -760 0 0 {name=MG3P
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -730 0 1 {name=l138 lab=sel}
C {lab_pin.sym} 2380 -760 0 0 {name=l139 lab=sel_n}
C {lab_pin.sym} 2420 -790 0 1 {name=l140 lab=vin}
C {lab_pin.sym} 2420 -760 0 1 {name=l141 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -600 0 0 {name=MG3N
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -630 0 1 {name=l142 lab=sel}
C {lab_pin.sym} 2380 -600 0 0 {name=l143 lab=sel_n}
C {lab_pin.sym} 2420 -570 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 2420 -600 0 1 {name=l145 lab=vss}
T {Internal path, drives gates only} 2840 -850 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -760 0 0 {name=MTIN
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -790 0 1 {name=l146 lab=vsel}
C {lab_pin.sym} 2780 -760 0 0 {name=l147 lab=sel}
C {lab_pin.sym} 2820 -730 0 1 {name=l148 lab=vint}
C {lab_pin.sym} 2820 -760 0 1 {name=l149 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -760 0 0 {name=MTIP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 -730 0 1 {name=l150 lab=vsel}
C {lab_pin.sym} 2980 -760 0 0 {name=l151 lab=sel_n}
C {lab_pin.sym} 3020 -790 0 1 {name=l152 lab=vint}
C {lab_pin.sym} 3020 -760 0 1 {name=l153 lab=vin}
T {Pin path, W=4: a few hundred ohms beside the pin's 10 kOhm} 2840 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -560 0 0 {name=MTPN
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -590 0 1 {name=l154 lab=vsel}
C {lab_pin.sym} 2780 -560 0 0 {name=l155 lab=sel_n}
C {lab_pin.sym} 2820 -530 0 1 {name=l156 lab=vref}
C {lab_pin.sym} 2820 -560 0 1 {name=l157 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -560 0 0 {name=MTPP
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 -530 0 1 {name=l158 lab=vsel}
C {lab_pin.sym} 2980 -560 0 0 {name=l159 lab=sel}
C {lab_pin.sym} 3020 -590 0 1 {name=l160 lab=vref}
C {lab_pin.sym} 3020 -560 0 1 {name=l161 lab=vin}
T {Trim decode} 0 -100 0 0 0.4 0.4 {}
T {Complements of the code} 40 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=MBP[5:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l162 lab=trim_n[5:0]}
C {lab_pin.sym} -20 40 0 0 {name=l163 lab=trim5,trim4,trim3,trim2,trim1,trim0}
C {lab_pin.sym} 20 10 0 1 {name=l164 lab=vin}
C {lab_pin.sym} 20 40 0 1 {name=l165 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MBN[5:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l166 lab=trim_n[5:0]}
C {lab_pin.sym} -20 200 0 0 {name=l167 lab=trim5,trim4,trim3,trim2,trim1,trim0}
C {lab_pin.sym} 20 230 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l169 lab=vss}
T {Tap selection: the low three bits pick one tap of each group of eight, then three levels of 2:1 switches pick the group. nfet switches only: the taps sit below 0.7 V, where a pfet half would stay off and only couple supply ripple into R3 through its well. Each switch that is on carries vin on its gate and couples that ripple into the taps, so the one-hot first level keeps 15 switches on where a six-level tree holds 63, and every switch has the minimum gate} 400 -100 0 0 0.25 0.25 {}
T {Level 3, trim3} 1640 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 40 0 0 {name=MT3N0[3:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 10 0 1 {name=l218 lab=level4[3:0]}
C {lab_pin.sym} 1580 40 0 0 {name=l219 lab=trim_n[3]}
C {lab_pin.sym} 1620 70 0 1 {name=l220 lab=level3[6:0:2]}
C {lab_pin.sym} 1620 40 0 1 {name=l221 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MT3N1[3:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 170 0 1 {name=l226 lab=level4[3:0]}
C {lab_pin.sym} 1580 200 0 0 {name=l227 lab=trim3}
C {lab_pin.sym} 1620 230 0 1 {name=l228 lab=level3[7:1:2]}
C {lab_pin.sym} 1620 200 0 1 {name=l229 lab=vss}
T {Level 4, trim4} 2040 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 40 0 0 {name=MT4N0[1:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 10 0 1 {name=l234 lab=level5[1:0]}
C {lab_pin.sym} 1980 40 0 0 {name=l235 lab=trim_n[4]}
C {lab_pin.sym} 2020 70 0 1 {name=l236 lab=level4[2:0:2]}
C {lab_pin.sym} 2020 40 0 1 {name=l237 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MT4N1[1:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 170 0 1 {name=l242 lab=level5[1:0]}
C {lab_pin.sym} 1980 200 0 0 {name=l243 lab=trim4}
C {lab_pin.sym} 2020 230 0 1 {name=l244 lab=level4[3:1:2]}
C {lab_pin.sym} 2020 200 0 1 {name=l245 lab=vss}
T {Level 5, trim5} 2440 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 40 0 0 {name=MT5N0
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 10 0 1 {name=l250 lab=vint}
C {lab_pin.sym} 2380 40 0 0 {name=l251 lab=trim_n[5]}
C {lab_pin.sym} 2420 70 0 1 {name=l252 lab=level5[0]}
C {lab_pin.sym} 2420 40 0 1 {name=l253 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MT5N1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 170 0 1 {name=l258 lab=vint}
C {lab_pin.sym} 2380 200 0 0 {name=l259 lab=trim5}
C {lab_pin.sym} 2420 230 0 1 {name=l260 lab=level5[1]}
C {lab_pin.sym} 2420 200 0 1 {name=l261 lab=vss}
T {Cascode gate, held a regular pfet's source-gate drop below vin. The branch drains then sit about 0.4 V below vin at every supply, so supply ripple leaves the branch currents alone} 1200 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -840 0 0 {name=MPC
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -810 0 1 {name=l269 lab=vcas}
C {lab_pin.sym} 1180 -840 0 0 {name=l270 lab=vcas}
C {lab_pin.sym} 1220 -870 0 1 {name=l271 lab=vin}
C {lab_pin.sym} 1220 -840 0 1 {name=l272 lab=vin}
T {Copy of MNS, 0.23 uA} 1240 -730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -680 0 0 {name=MNC
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -710 0 1 {name=l273 lab=vcas}
C {lab_pin.sym} 1180 -680 0 0 {name=l274 lab=vbn}
C {lab_pin.sym} 1220 -650 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 1220 -680 0 1 {name=l276 lab=vss}
T {Pulls the cascode gate down while kick is high, so a dead core cannot hold the cascodes off} 1640 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -840 0 0 {name=MS4
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 -870 0 1 {name=l277 lab=vcas}
C {lab_pin.sym} 1580 -840 0 0 {name=l278 lab=kick}
C {lab_pin.sym} 1620 -810 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1620 -840 0 1 {name=l280 lab=vss}
T {Decoder of trim2..trim0, one line high} 0 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MDPA[7:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 530 0 1 {name=l301 lab=line_n[7:0]}
C {lab_pin.sym} -20 500 0 0 {name=l302 lab=trim0,trim_n[0],trim0,trim_n[0],trim0,trim_n[0],trim0,trim_n[0]}
C {lab_pin.sym} 20 470 0 1 {name=l303 lab=vin}
C {lab_pin.sym} 20 500 0 1 {name=l304 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MDPB[7:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 530 0 1 {name=l305 lab=line_n[7:0]}
C {lab_pin.sym} 380 500 0 0 {name=l306 lab=trim1,trim1,trim_n[1],trim_n[1],trim1,trim1,trim_n[1],trim_n[1]}
C {lab_pin.sym} 420 470 0 1 {name=l307 lab=vin}
C {lab_pin.sym} 420 500 0 1 {name=l308 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MDPC[7:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 530 0 1 {name=l309 lab=line_n[7:0]}
C {lab_pin.sym} 780 500 0 0 {name=l310 lab=trim2,trim2,trim2,trim2,trim_n[2],trim_n[2],trim_n[2],trim_n[2]}
C {lab_pin.sym} 820 470 0 1 {name=l311 lab=vin}
C {lab_pin.sym} 820 500 0 1 {name=l312 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MDNA[7:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 1 {name=l313 lab=line_n[7:0]}
C {lab_pin.sym} -20 660 0 0 {name=l314 lab=trim0,trim_n[0],trim0,trim_n[0],trim0,trim_n[0],trim0,trim_n[0]}
C {lab_pin.sym} 20 690 0 1 {name=l315 lab=dec_a[7:0]}
C {lab_pin.sym} 20 660 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=MDNB[7:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 630 0 1 {name=l317 lab=dec_a[7:0]}
C {lab_pin.sym} 380 660 0 0 {name=l318 lab=trim1,trim1,trim_n[1],trim_n[1],trim1,trim1,trim_n[1],trim_n[1]}
C {lab_pin.sym} 420 690 0 1 {name=l319 lab=dec_b[7:0]}
C {lab_pin.sym} 420 660 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 660 0 0 {name=MDNC[7:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 630 0 1 {name=l321 lab=dec_b[7:0]}
C {lab_pin.sym} 780 660 0 0 {name=l322 lab=trim2,trim2,trim2,trim2,trim_n[2],trim_n[2],trim_n[2],trim_n[2]}
C {lab_pin.sym} 820 690 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 820 660 0 1 {name=l324 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MDIP[7:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 530 0 1 {name=l325 lab=line[7:0]}
C {lab_pin.sym} 1180 500 0 0 {name=l326 lab=line_n[7:0]}
C {lab_pin.sym} 1220 470 0 1 {name=l327 lab=vin}
C {lab_pin.sym} 1220 500 0 1 {name=l328 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1200 660 0 0 {name=MDIN[7:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 630 0 1 {name=l329 lab=line[7:0]}
C {lab_pin.sym} 1180 660 0 0 {name=l330 lab=line_n[7:0]}
C {lab_pin.sym} 1220 690 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 1220 660 0 1 {name=l332 lab=vss}
T {Tap switches, one group of eight taps each} 0 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MTG0[7:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 870 0 1 {name=l333 lab=level3[0]}
C {lab_pin.sym} -20 900 0 0 {name=l334 lab=line[7:0]}
C {lab_pin.sym} 20 930 0 1 {name=l335 lab=tap[7:0]}
C {lab_pin.sym} 20 900 0 1 {name=l336 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MTG1[7:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 870 0 1 {name=l337 lab=level3[1]}
C {lab_pin.sym} 380 900 0 0 {name=l338 lab=line[7:0]}
C {lab_pin.sym} 420 930 0 1 {name=l339 lab=tap[15:8]}
C {lab_pin.sym} 420 900 0 1 {name=l340 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MTG2[7:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 870 0 1 {name=l341 lab=level3[2]}
C {lab_pin.sym} 780 900 0 0 {name=l342 lab=line[7:0]}
C {lab_pin.sym} 820 930 0 1 {name=l343 lab=tap[23:16]}
C {lab_pin.sym} 820 900 0 1 {name=l344 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MTG3[7:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 870 0 1 {name=l345 lab=level3[3]}
C {lab_pin.sym} 1180 900 0 0 {name=l346 lab=line[7:0]}
C {lab_pin.sym} 1220 930 0 1 {name=l347 lab=tap[31:24]}
C {lab_pin.sym} 1220 900 0 1 {name=l348 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MTG4[7:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 870 0 1 {name=l349 lab=level3[4]}
C {lab_pin.sym} 1580 900 0 0 {name=l350 lab=line[7:0]}
C {lab_pin.sym} 1620 930 0 1 {name=l351 lab=tap[39:32]}
C {lab_pin.sym} 1620 900 0 1 {name=l352 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MTG5[7:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 870 0 1 {name=l353 lab=level3[5]}
C {lab_pin.sym} 1980 900 0 0 {name=l354 lab=line[7:0]}
C {lab_pin.sym} 2020 930 0 1 {name=l355 lab=tap[47:40]}
C {lab_pin.sym} 2020 900 0 1 {name=l356 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 900 0 0 {name=MTG6[7:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 870 0 1 {name=l357 lab=level3[6]}
C {lab_pin.sym} 2380 900 0 0 {name=l358 lab=line[7:0]}
C {lab_pin.sym} 2420 930 0 1 {name=l359 lab=tap[55:48]}
C {lab_pin.sym} 2420 900 0 1 {name=l360 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MTG7[7:0]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 870 0 1 {name=l361 lab=level3[7]}
C {lab_pin.sym} 2780 900 0 0 {name=l362 lab=line[7:0]}
C {lab_pin.sym} 2820 930 0 1 {name=l363 lab=tap[63:56]}
C {lab_pin.sym} 2820 900 0 1 {name=l364 lab=vss}
T {Layout dummies} 3600 -1500 0 0 0.4 0.4 {}
T {Ring of pnp around the 25 units, every terminal on vss} 3640 -1470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pnp_05v5.sym} 3640 -1360 0 0 {name=QD[23:0]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 3660 -1390 0 1 {name=l900 lab=vss}
C {lab_pin.sym} 3620 -1360 0 0 {name=l901 lab=vss}
C {lab_pin.sym} 3660 -1330 0 1 {name=l902 lab=vss}
T {End units of the two array rows and of the trim row, both ends on vss} 3640 -1250 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3640 -1160 0 0 {name=RD[3:0] L=24 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3640 -1190 0 0 {name=l903 lab=vss}
C {lab_pin.sym} 3640 -1130 0 0 {name=l904 lab=vss}
C {lab_pin.sym} 3620 -1160 0 0 {name=l905 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3840 -1160 0 0 {name=RDT[1:0] L=2.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3840 -1190 0 0 {name=l906 lab=vss}
C {lab_pin.sym} 3840 -1130 0 0 {name=l907 lab=vss}
C {lab_pin.sym} 3820 -1160 0 0 {name=l908 lab=vss}
T {End units of the branch current source columns, every terminal on vin} 3640 -1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3640 -960 0 0 {name=MPD[2:0]
W=2
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3660 -930 0 1 {name=l909 lab=vin}
C {lab_pin.sym} 3620 -960 0 0 {name=l910 lab=vin}
C {lab_pin.sym} 3660 -990 0 1 {name=l911 lab=vin}
C {lab_pin.sym} 3660 -960 0 1 {name=l912 lab=vin}
T {Ready delay for the controller: the pin rises about 1 us after the selector has switched, so the comparator has settled on vint before power good is let through} 4400 -1470 0 0 0.25 0.25 {}
T {Fast pull-up: ready falls at once} 4400 -1420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -1360 0 0 {name=MRD1P
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4420 -1330 0 1 {name=l_mrd1p_d lab=ready_slow_n}
C {lab_pin.sym} 4380 -1360 0 0 {name=l_mrd1p_g lab=ready_select}
C {lab_pin.sym} 4420 -1390 0 1 {name=l_mrd1p_s lab=vin}
C {lab_pin.sym} 4420 -1360 0 1 {name=l_mrd1p_b lab=vin}
T {Four W=0.42 L=10 in series, about 2.5 uA into MRDC: ready_slow_n falls in about 1 us} 4400 -1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -1200 0 0 {name=MRD1N[3:0]
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4420 -1230 0 1 {name=l_mrd1n_d lab=ready_slow_n,rd[2:0]}
C {lab_pin.sym} 4380 -1200 0 0 {name=l_mrd1n_g lab=ready_select}
C {lab_pin.sym} 4420 -1170 0 1 {name=l_mrd1n_s lab=rd[2:0],vss}
C {lab_pin.sym} 4420 -1200 0 1 {name=l_mrd1n_b lab=vss}
T {MOS capacitor, about 1.9 pF, as MRC} 4400 -1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 -1040 0 0 {name=MRDC
W=15
L=15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4420 -1070 0 1 {name=l_mrdc_d lab=vss}
C {lab_pin.sym} 4380 -1040 0 0 {name=l_mrdc_g lab=ready_slow_n}
C {lab_pin.sym} 4420 -1010 0 1 {name=l_mrdc_s lab=vss}
C {lab_pin.sym} 4420 -1040 0 1 {name=l_mrdc_b lab=vss}
T {Output inverter, long nfet to limit crowbar current on the slow edge} 4800 -1420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -1360 0 0 {name=MRD2P
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4820 -1330 0 1 {name=l_mrd2p_d lab=ready}
C {lab_pin.sym} 4780 -1360 0 0 {name=l_mrd2p_g lab=ready_slow_n}
C {lab_pin.sym} 4820 -1390 0 1 {name=l_mrd2p_s lab=vin}
C {lab_pin.sym} 4820 -1360 0 1 {name=l_mrd2p_b lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -1200 0 0 {name=MRD2N
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4820 -1230 0 1 {name=l_mrd2n_d lab=ready}
C {lab_pin.sym} 4780 -1200 0 0 {name=l_mrd2n_g lab=ready_slow_n}
C {lab_pin.sym} 4820 -1170 0 1 {name=l_mrd2n_s lab=vss}
C {lab_pin.sym} 4820 -1200 0 1 {name=l_mrd2n_b lab=vss}
T {Power-down while the vref pin is selected: ref_sel low holds vgp at vin, so every mirror, the amplifier and the start-up are off, and the unused reference draws only leakage} 3160 -1500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -1360 0 0 {name=MOFFP
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3220 -1330 0 1 {name=lpd0 lab=vgp}
C {lab_pin.sym} 3180 -1360 0 0 {name=lpd1 lab=ref_sel}
C {lab_pin.sym} 3220 -1390 0 1 {name=lpd2 lab=vin}
C {lab_pin.sym} 3220 -1360 0 1 {name=lpd3 lab=vin}
T {W=0.42, L=1: it only holds vgp, which nothing pulls down while kick is clamped. At L=0.15 it leaked 3 nA into vgp at ff, 100 C and moved the trimmed vout by about 4 mV} 3160 -1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -1160 0 0 {name=MOFFN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3220 -1190 0 1 {name=lpd4 lab=kick}
C {lab_pin.sym} 3180 -1160 0 0 {name=lpd5 lab=ref_sel_n}
C {lab_pin.sym} 3220 -1130 0 1 {name=lpd6 lab=vss}
C {lab_pin.sym} 3220 -1160 0 1 {name=lpd7 lab=vss}
T {Clamps kick low, so the start-up cannot pull vgp down: it sinks the nA of the MS1 stack} 3160 -1100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3440 -1360 0 0 {name=MONP
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3460 -1330 0 1 {name=lpd8 lab=ref_sel_n}
C {lab_pin.sym} 3420 -1360 0 0 {name=lpd9 lab=ref_sel}
C {lab_pin.sym} 3460 -1390 0 1 {name=lpd10 lab=vin}
C {lab_pin.sym} 3460 -1360 0 1 {name=lpd11 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 3440 -1160 0 0 {name=MONN
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3460 -1190 0 1 {name=lpd12 lab=ref_sel_n}
C {lab_pin.sym} 3420 -1160 0 0 {name=lpd13 lab=ref_sel}
C {lab_pin.sym} 3460 -1130 0 1 {name=lpd14 lab=vss}
C {lab_pin.sym} 3460 -1160 0 1 {name=lpd15 lab=vss}
T {Inverter for the clamp, minimum size} 3400 -1300 0 0 0.25 0.25 {}
