v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test switches} -300 -1000 0 0 0.5 0.5 {}
C {iopin.sym} -300 -900 0 0 {name=p1 lab=vin}
C {iopin.sym} -300 -860 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -820 0 0 {name=p3 lab=fb}
C {iopin.sym} -300 -780 0 0 {name=p4 lab=vout}
C {iopin.sym} -300 -740 0 0 {name=p5 lab=atest}
C {iopin.sym} -300 -700 0 0 {name=p6 lab=g1}
C {iopin.sym} -300 -660 0 0 {name=p7 lab=gate}
C {ipin.sym} -300 -620 0 0 {name=p8 lab=offset_en}
C {ipin.sym} -300 -580 0 0 {name=p9 lab=loop_en}
C {ipin.sym} -300 -540 0 0 {name=p10 lab=leak_en}
T {Enable decode, minimum inverters} 0 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=MPOI
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -930 0 1 {name=l1 lab=vin}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=offset_en}
C {lab_pin.sym} 20 -870 0 1 {name=l3 lab=offset_n}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 0 -800 0 0 {name=MNOI
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -830 0 1 {name=l5 lab=offset_n}
C {lab_pin.sym} -20 -800 0 0 {name=l6 lab=offset_en}
C {lab_pin.sym} 20 -770 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -800 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -900 0 0 {name=MPLI
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -930 0 1 {name=l9 lab=vin}
C {lab_pin.sym} 180 -900 0 0 {name=l10 lab=loop_en}
C {lab_pin.sym} 220 -870 0 1 {name=l11 lab=loop_n}
C {lab_pin.sym} 220 -900 0 1 {name=l12 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 200 -800 0 0 {name=MNLI
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -830 0 1 {name=l13 lab=loop_n}
C {lab_pin.sym} 180 -800 0 0 {name=l14 lab=loop_en}
C {lab_pin.sym} 220 -770 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 -800 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=MPKI
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -930 0 1 {name=l17 lab=vin}
C {lab_pin.sym} 380 -900 0 0 {name=l18 lab=leak_en}
C {lab_pin.sym} 420 -870 0 1 {name=l19 lab=leak_n}
C {lab_pin.sym} 420 -900 0 1 {name=l20 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 400 -800 0 0 {name=MNKI
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -830 0 1 {name=l21 lab=leak_n}
C {lab_pin.sym} 380 -800 0 0 {name=l22 lab=leak_en}
C {lab_pin.sym} 420 -770 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 -800 0 1 {name=l24 lab=vss}
T {Normal: neither offset nor loop gain} 600 -1000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -900 0 0 {name=MPN1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -930 0 1 {name=l25 lab=vin}
C {lab_pin.sym} 580 -900 0 0 {name=l26 lab=offset_en}
C {lab_pin.sym} 620 -870 0 1 {name=l27 lab=nor_mid}
C {lab_pin.sym} 620 -900 0 1 {name=l28 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=MPN2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -830 0 1 {name=l29 lab=nor_mid}
C {lab_pin.sym} 580 -800 0 0 {name=l30 lab=loop_en}
C {lab_pin.sym} 620 -770 0 1 {name=l31 lab=normal}
C {lab_pin.sym} 620 -800 0 1 {name=l32 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=MNN1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -730 0 1 {name=l33 lab=normal}
C {lab_pin.sym} 780 -700 0 0 {name=l34 lab=offset_en}
C {lab_pin.sym} 820 -670 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 -700 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -700 0 0 {name=MNN2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -730 0 1 {name=l37 lab=normal}
C {lab_pin.sym} 980 -700 0 0 {name=l38 lab=loop_en}
C {lab_pin.sym} 1020 -670 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 -700 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=MPNI
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -930 0 1 {name=l41 lab=vin}
C {lab_pin.sym} 1180 -900 0 0 {name=l42 lab=normal}
C {lab_pin.sym} 1220 -870 0 1 {name=l43 lab=normal_n}
C {lab_pin.sym} 1220 -900 0 1 {name=l44 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -800 0 0 {name=MNNI
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -830 0 1 {name=l45 lab=normal_n}
C {lab_pin.sym} 1180 -800 0 0 {name=l46 lab=normal}
C {lab_pin.sym} 1220 -770 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 -800 0 1 {name=l48 lab=vss}
T {Transmission gates, W 1 and 2 um: a few kOhm, little leakage into the 60 kOhm tap at 100 C} 0 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=MNFB
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -510 0 1 {name=l49 lab=fb}
C {lab_pin.sym} -20 -480 0 0 {name=l50 lab=normal}
C {lab_pin.sym} 20 -450 0 1 {name=l51 lab=g1}
C {lab_pin.sym} 20 -480 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -480 0 0 {name=MPFB
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -510 0 1 {name=l53 lab=fb}
C {lab_pin.sym} 180 -480 0 0 {name=l54 lab=normal_n}
C {lab_pin.sym} 220 -450 0 1 {name=l55 lab=g1}
C {lab_pin.sym} 220 -480 0 1 {name=l56 lab=vin}
T {normal: tap to g1} 260 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -480 0 0 {name=MNOFS
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -510 0 1 {name=l57 lab=vout}
C {lab_pin.sym} 480 -480 0 0 {name=l58 lab=offset_en}
C {lab_pin.sym} 520 -450 0 1 {name=l59 lab=g1}
C {lab_pin.sym} 520 -480 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -480 0 0 {name=MPOFS
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -510 0 1 {name=l61 lab=vout}
C {lab_pin.sym} 680 -480 0 0 {name=l62 lab=offset_n}
C {lab_pin.sym} 720 -450 0 1 {name=l63 lab=g1}
C {lab_pin.sym} 720 -480 0 1 {name=l64 lab=vin}
T {offset: unity gain} 760 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -480 0 0 {name=MNATO
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -510 0 1 {name=l65 lab=vout}
C {lab_pin.sym} 980 -480 0 0 {name=l66 lab=offset_en}
C {lab_pin.sym} 1020 -450 0 1 {name=l67 lab=atest}
C {lab_pin.sym} 1020 -480 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -480 0 0 {name=MPATO
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -510 0 1 {name=l69 lab=vout}
C {lab_pin.sym} 1180 -480 0 0 {name=l70 lab=offset_n}
C {lab_pin.sym} 1220 -450 0 1 {name=l71 lab=atest}
C {lab_pin.sym} 1220 -480 0 1 {name=l72 lab=vin}
T {offset: vout to atest} 1260 -490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -480 0 0 {name=MNATG
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -510 0 1 {name=l73 lab=atest}
C {lab_pin.sym} 1480 -480 0 0 {name=l74 lab=loop_en}
C {lab_pin.sym} 1520 -450 0 1 {name=l75 lab=g1}
C {lab_pin.sym} 1520 -480 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -480 0 0 {name=MPATG
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 -510 0 1 {name=l77 lab=atest}
C {lab_pin.sym} 1680 -480 0 0 {name=l78 lab=loop_n}
C {lab_pin.sym} 1720 -450 0 1 {name=l79 lab=g1}
C {lab_pin.sym} 1720 -480 0 1 {name=l80 lab=vin}
T {loop gain: g1 from atest} 1760 -490 0 0 0.25 0.25 {}
T {Tap dummy for loop gain. The tap keeps its g1 load, so the tap pole stays in the opened loop.} 0 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=MNDFB
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -310 0 1 {name=l81 lab=fb}
C {lab_pin.sym} -20 -280 0 0 {name=l82 lab=loop_en}
C {lab_pin.sym} 20 -250 0 1 {name=l83 lab=g1_dummy}
C {lab_pin.sym} 20 -280 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -280 0 0 {name=MPDFB
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -310 0 1 {name=l85 lab=fb}
C {lab_pin.sym} 180 -280 0 0 {name=l86 lab=loop_n}
C {lab_pin.sym} 220 -250 0 1 {name=l87 lab=g1_dummy}
C {lab_pin.sym} 220 -280 0 1 {name=l88 lab=vin}
T {copy of the tap switch} 260 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -280 0 0 {name=MNDOFS
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -310 0 1 {name=l89 lab=vin}
C {lab_pin.sym} 480 -280 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 520 -250 0 1 {name=l91 lab=g1_dummy}
C {lab_pin.sym} 520 -280 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -280 0 0 {name=MPDOFS
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -310 0 1 {name=l93 lab=vin}
C {lab_pin.sym} 680 -280 0 0 {name=l94 lab=vin}
C {lab_pin.sym} 720 -250 0 1 {name=l95 lab=g1_dummy}
C {lab_pin.sym} 720 -280 0 1 {name=l96 lab=vin}
T {junctions of the offset switch, held off} 760 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -280 0 0 {name=MNDATG
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -310 0 1 {name=l97 lab=vin}
C {lab_pin.sym} 980 -280 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1020 -250 0 1 {name=l99 lab=g1_dummy}
C {lab_pin.sym} 1020 -280 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -280 0 0 {name=MPDATG
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -310 0 1 {name=l101 lab=vin}
C {lab_pin.sym} 1180 -280 0 0 {name=l102 lab=vin}
C {lab_pin.sym} 1220 -250 0 1 {name=l103 lab=g1_dummy}
C {lab_pin.sym} 1220 -280 0 1 {name=l104 lab=vin}
T {junctions of the atest switch, held off} 1260 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -280 0 0 {name=MDUM
W=10
L=1.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 -310 0 1 {name=l105 lab=vin}
C {lab_pin.sym} 1480 -280 0 0 {name=l106 lab=g1_dummy}
C {lab_pin.sym} 1520 -250 0 1 {name=l107 lab=vin}
C {lab_pin.sym} 1520 -280 0 1 {name=l108 lab=vin}
T {M1 at 1/4 width. Its channel is inverted and tied to vin, while the tail bootstraps most of M1's gate, so this width gives the tap the load that M1 gives it at the crossover} 1560 -290 0 0 0.25 0.25 {}
T {Leakage mode: pass device off} 0 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MLK
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -110 0 1 {name=l109 lab=vin}
C {lab_pin.sym} -20 -80 0 0 {name=l110 lab=leak_n}
C {lab_pin.sym} 20 -50 0 1 {name=l111 lab=gate}
C {lab_pin.sym} 20 -80 0 1 {name=l112 lab=vin}
T {outdrives the 10 uA that the amplifier can sink} 60 -90 0 0 0.25 0.25 {}
T {Offset mode: sink on vout} 1000 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -80 0 0 {name=MSINK
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -110 0 1 {name=l119 lab=vout}
C {lab_pin.sym} 980 -80 0 0 {name=l120 lab=offset_en}
C {lab_pin.sym} 1020 -50 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1020 -80 0 1 {name=l122 lab=vss}
T {about 0.2 mA from the enable level. With vout at vref the pass device leaks at 100 C, and this load keeps gate off vin, so the output-side fold source stays saturated} 1060 -90 0 0 0.25 0.25 {}
T {Wire estimates} 600 -160 0 0 0.25 0.25 {}
C {capa.sym} 600 -60 0 0 {name=Cw1 value=10f}
C {lab_pin.sym} 600 -90 0 0 {name=l113 lab=g1}
C {lab_pin.sym} 600 -30 0 0 {name=l114 lab=vss}
C {capa.sym} 680 -60 0 0 {name=Cw2 value=10f}
C {lab_pin.sym} 680 -90 0 0 {name=l115 lab=g1_dummy}
C {lab_pin.sym} 680 -30 0 0 {name=l116 lab=vss}
C {capa.sym} 760 -60 0 0 {name=Cw3 value=20f}
C {lab_pin.sym} 760 -90 0 0 {name=l117 lab=atest}
C {lab_pin.sym} 760 -30 0 0 {name=l118 lab=vss}
