v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Error amplifier} -300 -1000 0 0 0.5 0.5 {}
C {iopin.sym} -300 -900 0 0 {name=p1 lab=vin}
C {iopin.sym} -300 -860 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -820 0 0 {name=p3 lab=vbp}
C {ipin.sym} -300 -780 0 0 {name=p4 lab=vbpc}
C {ipin.sym} -300 -740 0 0 {name=p5 lab=g1}
C {ipin.sym} -300 -700 0 0 {name=p6 lab=vref}
C {iopin.sym} -300 -660 0 0 {name=p7 lab=vout}
C {opin.sym} -300 -620 0 0 {name=p8 lab=gate}
T {Tail, 14 bias units (14 uA), for supply rejection at fast, cold, low supply} 0 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=MT1
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -930 0 1 {name=l1 lab=vin}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -870 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=vin}
T {unit} 60 -910 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 -900 0 0 {name=MT2
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 160 -930 0 1 {name=l5 lab=vin}
C {lab_pin.sym} 120 -900 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 160 -870 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 160 -900 0 1 {name=l8 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 280 -900 0 0 {name=MT3
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 300 -930 0 1 {name=l9 lab=vin}
C {lab_pin.sym} 260 -900 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 300 -870 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 300 -900 0 1 {name=l12 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 420 -900 0 0 {name=MT4
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 -930 0 1 {name=l13 lab=vin}
C {lab_pin.sym} 400 -900 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 440 -870 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 440 -900 0 1 {name=l16 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 560 -900 0 0 {name=MT5
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -930 0 1 {name=l17 lab=vin}
C {lab_pin.sym} 540 -900 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 580 -870 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 580 -900 0 1 {name=l20 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 700 -900 0 0 {name=MT6
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -930 0 1 {name=l21 lab=vin}
C {lab_pin.sym} 680 -900 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 720 -870 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 720 -900 0 1 {name=l24 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 840 -900 0 0 {name=MT7
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 -930 0 1 {name=l25 lab=vin}
C {lab_pin.sym} 820 -900 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 860 -870 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 860 -900 0 1 {name=l28 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 980 -900 0 0 {name=MT8
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 -930 0 1 {name=l29 lab=vin}
C {lab_pin.sym} 960 -900 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 1000 -870 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 1000 -900 0 1 {name=l32 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -900 0 0 {name=MT9
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -930 0 1 {name=l33 lab=vin}
C {lab_pin.sym} 1100 -900 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 1140 -870 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 1140 -900 0 1 {name=l36 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -900 0 0 {name=MT10
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 -930 0 1 {name=l37 lab=vin}
C {lab_pin.sym} 1240 -900 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 1280 -870 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 1280 -900 0 1 {name=l40 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -900 0 0 {name=MT11
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -930 0 1 {name=l41 lab=vin}
C {lab_pin.sym} 1380 -900 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 1420 -870 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 1420 -900 0 1 {name=l44 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -900 0 0 {name=MT12
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1560 -930 0 1 {name=l45 lab=vin}
C {lab_pin.sym} 1520 -900 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 1560 -870 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 1560 -900 0 1 {name=l48 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -900 0 0 {name=MT13
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 -930 0 1 {name=l171 lab=vin}
C {lab_pin.sym} 1660 -900 0 0 {name=l172 lab=vbp}
C {lab_pin.sym} 1700 -870 0 1 {name=l173 lab=tail}
C {lab_pin.sym} 1700 -900 0 1 {name=l174 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -900 0 0 {name=MT14
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1840 -930 0 1 {name=l175 lab=vin}
C {lab_pin.sym} 1800 -900 0 0 {name=l176 lab=vbp}
C {lab_pin.sym} 1840 -870 0 1 {name=l177 lab=tail}
C {lab_pin.sym} 1840 -900 0 1 {name=l178 lab=vin}
T {Input pair} 0 -780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -700 0 0 {name=M1
W=40
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -730 0 1 {name=l49 lab=tail}
C {lab_pin.sym} -20 -700 0 0 {name=l50 lab=g1}
C {lab_pin.sym} 20 -670 0 1 {name=l51 lab=s1}
C {lab_pin.sym} 20 -700 0 1 {name=l52 lab=tail}
T {60 um2 for offset. lvt and body on tail: a plain pfet_01v8 leaves no tail headroom at ss, -20 C, 1.62 V} 60 -710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -700 0 0 {name=M2
W=40
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -730 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 580 -700 0 0 {name=l54 lab=vref}
C {lab_pin.sym} 620 -670 0 1 {name=l55 lab=s2}
C {lab_pin.sym} 620 -700 0 1 {name=l56 lab=tail}
T {matched to M1} 660 -710 0 0 0.25 0.25 {}
T {Input-side fold source, 10 units, cascoded for supply rejection} 0 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MF1_1
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -530 0 1 {name=l57 lab=vin}
C {lab_pin.sym} -20 -500 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 20 -470 0 1 {name=l59 lab=c1}
C {lab_pin.sym} 20 -500 0 1 {name=l60 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 140 -500 0 0 {name=MF1_2
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 160 -530 0 1 {name=l61 lab=vin}
C {lab_pin.sym} 120 -500 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 160 -470 0 1 {name=l63 lab=c1}
C {lab_pin.sym} 160 -500 0 1 {name=l64 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 280 -500 0 0 {name=MF1_3
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 300 -530 0 1 {name=l65 lab=vin}
C {lab_pin.sym} 260 -500 0 0 {name=l66 lab=vbp}
C {lab_pin.sym} 300 -470 0 1 {name=l67 lab=c1}
C {lab_pin.sym} 300 -500 0 1 {name=l68 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 420 -500 0 0 {name=MF1_4
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 -530 0 1 {name=l69 lab=vin}
C {lab_pin.sym} 400 -500 0 0 {name=l70 lab=vbp}
C {lab_pin.sym} 440 -470 0 1 {name=l71 lab=c1}
C {lab_pin.sym} 440 -500 0 1 {name=l72 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 560 -500 0 0 {name=MF1_5
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -530 0 1 {name=l73 lab=vin}
C {lab_pin.sym} 540 -500 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 580 -470 0 1 {name=l75 lab=c1}
C {lab_pin.sym} 580 -500 0 1 {name=l76 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MF1_6
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -530 0 1 {name=l77 lab=vin}
C {lab_pin.sym} 680 -500 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 720 -470 0 1 {name=l79 lab=c1}
C {lab_pin.sym} 720 -500 0 1 {name=l80 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 840 -500 0 0 {name=MF1_7
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 -530 0 1 {name=l81 lab=vin}
C {lab_pin.sym} 820 -500 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 860 -470 0 1 {name=l83 lab=c1}
C {lab_pin.sym} 860 -500 0 1 {name=l84 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 980 -500 0 0 {name=MF1_8
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 -530 0 1 {name=l85 lab=vin}
C {lab_pin.sym} 960 -500 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 1000 -470 0 1 {name=l87 lab=c1}
C {lab_pin.sym} 1000 -500 0 1 {name=l88 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -500 0 0 {name=MF1_9
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -530 0 1 {name=l89 lab=vin}
C {lab_pin.sym} 1100 -500 0 0 {name=l90 lab=vbp}
C {lab_pin.sym} 1140 -470 0 1 {name=l91 lab=c1}
C {lab_pin.sym} 1140 -500 0 1 {name=l92 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -500 0 0 {name=MF1_10
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 -530 0 1 {name=l93 lab=vin}
C {lab_pin.sym} 1240 -500 0 0 {name=l94 lab=vbp}
C {lab_pin.sym} 1280 -470 0 1 {name=l95 lab=c1}
C {lab_pin.sym} 1280 -500 0 1 {name=l96 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -500 0 0 {name=MC
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -530 0 1 {name=l97 lab=c1}
C {lab_pin.sym} 1480 -500 0 0 {name=l98 lab=vbpc}
C {lab_pin.sym} 1520 -470 0 1 {name=l99 lab=d1}
C {lab_pin.sym} 1520 -500 0 1 {name=l100 lab=vin}
T {cascode, L=1 for a low source-gate drop} 1560 -510 0 0 0.25 0.25 {}
T {Output-side fold source, 10 units, plain: its r_o ties gate to vin} 0 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MF2_1
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l101 lab=vin}
C {lab_pin.sym} -20 -300 0 0 {name=l102 lab=vbp}
C {lab_pin.sym} 20 -270 0 1 {name=l103 lab=gate}
C {lab_pin.sym} 20 -300 0 1 {name=l104 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 140 -300 0 0 {name=MF2_2
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 160 -330 0 1 {name=l105 lab=vin}
C {lab_pin.sym} 120 -300 0 0 {name=l106 lab=vbp}
C {lab_pin.sym} 160 -270 0 1 {name=l107 lab=gate}
C {lab_pin.sym} 160 -300 0 1 {name=l108 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 280 -300 0 0 {name=MF2_3
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 300 -330 0 1 {name=l109 lab=vin}
C {lab_pin.sym} 260 -300 0 0 {name=l110 lab=vbp}
C {lab_pin.sym} 300 -270 0 1 {name=l111 lab=gate}
C {lab_pin.sym} 300 -300 0 1 {name=l112 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=MF2_4
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 440 -330 0 1 {name=l113 lab=vin}
C {lab_pin.sym} 400 -300 0 0 {name=l114 lab=vbp}
C {lab_pin.sym} 440 -270 0 1 {name=l115 lab=gate}
C {lab_pin.sym} 440 -300 0 1 {name=l116 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 560 -300 0 0 {name=MF2_5
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -330 0 1 {name=l117 lab=vin}
C {lab_pin.sym} 540 -300 0 0 {name=l118 lab=vbp}
C {lab_pin.sym} 580 -270 0 1 {name=l119 lab=gate}
C {lab_pin.sym} 580 -300 0 1 {name=l120 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MF2_6
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -330 0 1 {name=l121 lab=vin}
C {lab_pin.sym} 680 -300 0 0 {name=l122 lab=vbp}
C {lab_pin.sym} 720 -270 0 1 {name=l123 lab=gate}
C {lab_pin.sym} 720 -300 0 1 {name=l124 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 840 -300 0 0 {name=MF2_7
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 -330 0 1 {name=l125 lab=vin}
C {lab_pin.sym} 820 -300 0 0 {name=l126 lab=vbp}
C {lab_pin.sym} 860 -270 0 1 {name=l127 lab=gate}
C {lab_pin.sym} 860 -300 0 1 {name=l128 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 980 -300 0 0 {name=MF2_8
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1000 -330 0 1 {name=l129 lab=vin}
C {lab_pin.sym} 960 -300 0 0 {name=l130 lab=vbp}
C {lab_pin.sym} 1000 -270 0 1 {name=l131 lab=gate}
C {lab_pin.sym} 1000 -300 0 1 {name=l132 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -300 0 0 {name=MF2_9
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -330 0 1 {name=l133 lab=vin}
C {lab_pin.sym} 1100 -300 0 0 {name=l134 lab=vbp}
C {lab_pin.sym} 1140 -270 0 1 {name=l135 lab=gate}
C {lab_pin.sym} 1140 -300 0 1 {name=l136 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -300 0 0 {name=MF2_10
W=4
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1280 -330 0 1 {name=l137 lab=vin}
C {lab_pin.sym} 1240 -300 0 0 {name=l138 lab=vbp}
C {lab_pin.sym} 1280 -270 0 1 {name=l139 lab=gate}
C {lab_pin.sym} 1280 -300 0 1 {name=l140 lab=vin}
T {Split-length mirror. Upper halves W/L 15 times the lower, so most of the current injected at a split node, Cc current in a load step included, reaches the top. Raised from W/L 4 for undershoot and supply rejection} 0 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MU1
W=60
L=4
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l141 lab=d1}
C {lab_pin.sym} -20 -100 0 0 {name=l142 lab=d1}
C {lab_pin.sym} 20 -70 0 1 {name=l143 lab=s1}
C {lab_pin.sym} 20 -100 0 1 {name=l144 lab=vss}
T {upper, 240 um2, three 20 um fingers} 60 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MU2
W=60
L=4
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -130 0 1 {name=l145 lab=gate}
C {lab_pin.sym} 280 -100 0 0 {name=l146 lab=d1}
C {lab_pin.sym} 320 -70 0 1 {name=l147 lab=s2}
C {lab_pin.sym} 320 -100 0 1 {name=l148 lab=vss}
T {upper, matched to MU1} 360 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=ML1
W=10
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l149 lab=s1}
C {lab_pin.sym} -20 60 0 0 {name=l150 lab=d1}
C {lab_pin.sym} 20 90 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l152 lab=vss}
T {lower, 100 um2 in strong inversion for matching} 60 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=ML2
W=10
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 30 0 1 {name=l153 lab=s2}
C {lab_pin.sym} 280 60 0 0 {name=l154 lab=d1}
C {lab_pin.sym} 320 90 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 320 60 0 1 {name=l156 lab=vss}
T {lower, 100 um2} 360 50 0 0 0.25 0.25 {}
T {Indirect compensation into the output-side split node} 700 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -80 0 0 {name=CC[5:0] W=18.5 L=18.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 750 -110 0 0 {name=l157 lab=vout}
C {lab_pin.sym} 750 -50 0 0 {name=l158 lab=s2}
T {4.2 pF in six 18.5 um units: phase margin at fast hot light load and a faster pull on gate in a load step. Each unit within the 30 um that Magic draws} 790 -90 0 0 0.25 0.25 {}
T {Wire estimates} 700 140 0 0 0.25 0.25 {}
C {capa.sym} 700 220 0 0 {name=Cw1 value=10f}
C {lab_pin.sym} 700 190 0 0 {name=l159 lab=tail}
C {lab_pin.sym} 700 250 0 0 {name=l160 lab=vss}
C {capa.sym} 780 220 0 0 {name=Cw2 value=5f}
C {lab_pin.sym} 780 190 0 0 {name=l161 lab=s1}
C {lab_pin.sym} 780 250 0 0 {name=l162 lab=vss}
C {capa.sym} 860 220 0 0 {name=Cw3 value=5f}
C {lab_pin.sym} 860 190 0 0 {name=l163 lab=s2}
C {lab_pin.sym} 860 250 0 0 {name=l164 lab=vss}
C {capa.sym} 940 220 0 0 {name=Cw4 value=8f}
C {lab_pin.sym} 940 190 0 0 {name=l165 lab=d1}
C {lab_pin.sym} 940 250 0 0 {name=l166 lab=vss}
C {capa.sym} 1020 220 0 0 {name=Cw5 value=5f}
C {lab_pin.sym} 1020 190 0 0 {name=l167 lab=c1}
C {lab_pin.sym} 1020 250 0 0 {name=l168 lab=vss}
C {capa.sym} 1100 220 0 0 {name=Cw6 value=15f}
C {lab_pin.sym} 1100 190 0 0 {name=l169 lab=gate}
C {lab_pin.sym} 1100 250 0 0 {name=l170 lab=vss}
