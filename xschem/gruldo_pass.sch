v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pass device} -300 -1000 0 0 0.5 0.5 {}
C {iopin.sym} -300 -900 0 0 {name=p1 lab=vin}
C {iopin.sym} -300 -860 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -820 0 0 {name=p3 lab=gate}
C {iopin.sym} -300 -780 0 0 {name=p4 lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MP
W=400
L=0.15
nf=80
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=vin}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=vout}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=vin}
T {Above 5 mA at ss, 1.62 V, 100 C with the gate at 0.5 V. Wide enough to keep out of triode at ss, -20 C, where supply rejection needs it} 60 -710 0 0 0.25 0.25 {}
T {Gate damping to vout. It damps the Cc local loop at 5 mA, where the pass gm is tens of mS, and pulls the gate down on a load step.} 0 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -460 0 0 {name=RD L=13.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -490 0 0 {name=l5 lab=gate}
C {lab_pin.sym} 0 -430 0 0 {name=l6 lab=damp}
C {lab_pin.sym} -20 -460 0 0 {name=l7 lab=vss}
T {7 kOhm} 40 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -460 0 0 {name=CD W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 -490 0 0 {name=l8 lab=damp}
C {lab_pin.sym} 200 -430 0 0 {name=l9 lab=vout}
T {0.4 pF to vout. More slows the gate on a load step} 240 -470 0 0 0.25 0.25 {}
T {Wire estimates} 0 -340 0 0 0.25 0.25 {}
C {capa.sym} 0 -260 0 0 {name=Cw1 value=20f}
C {lab_pin.sym} 0 -290 0 0 {name=l10 lab=gate}
C {lab_pin.sym} 0 -230 0 0 {name=l11 lab=vss}
C {capa.sym} 100 -260 0 0 {name=Cw2 value=40f}
C {lab_pin.sym} 100 -290 0 0 {name=l12 lab=vout}
C {lab_pin.sym} 100 -230 0 0 {name=l13 lab=vss}
