v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
level_down.sch  VCTL to VDD buffer
====================================================} 0 -420 0 0 0.3 0.3 {}
C {ipin.sym} 20 -330 0 0 {name=p1 lab=IN}
C {opin.sym} 160 -330 0 0 {name=p2 lab=OUT}
C {iopin.sym} 300 -330 0 0 {name=p3 lab=VDD}
C {iopin.sym} 440 -330 0 0 {name=p4 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -100 0 0 {name=MP1 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -70 2 0 {name=l1 lab=MID}
C {lab_pin.sym} 120 -130 2 0 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -100 2 0 {name=l3 lab=VDD}
C {lab_pin.sym} 80 -100 0 0 {name=l4 lab=IN}
T {W 1 u: off with IN above VDD} 170 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 150 0 0 {name=MN1 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 120 2 0 {name=l5 lab=MID}
C {lab_pin.sym} 120 180 2 0 {name=l6 lab=GND}
C {lab_pin.sym} 120 150 2 0 {name=l7 lab=GND}
C {lab_pin.sym} 80 150 0 0 {name=l8 lab=IN}
T {W 0.5 u: thick oxide takes 3.6 V on the gate} 170 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 550 -100 0 0 {name=MP2 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 570 -70 2 0 {name=l9 lab=OUT}
C {lab_pin.sym} 570 -130 2 0 {name=l10 lab=VDD}
C {lab_pin.sym} 570 -100 2 0 {name=l11 lab=VDD}
C {lab_pin.sym} 530 -100 0 0 {name=l12 lab=MID}
T {W 2 u: 5 fF flop load} 620 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 550 150 0 0 {name=MN2 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 570 120 2 0 {name=l13 lab=OUT}
C {lab_pin.sym} 570 180 2 0 {name=l14 lab=GND}
C {lab_pin.sym} 570 150 2 0 {name=l15 lab=GND}
C {lab_pin.sym} 530 150 0 0 {name=l16 lab=MID}
T {W 1 u: 5 fF flop load} 620 140 0 0 0.2 0.2 {}
