v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
gate_driver.sch  enabled tapered driver for the power switch
====================================================} 0 -420 0 0 0.3 0.3 {}
C {ipin.sym} 20 -330 0 0 {name=p1 lab=IN}
C {ipin.sym} 160 -330 0 0 {name=p2 lab=EN}
C {ipin.sym} 300 -330 0 0 {name=p3 lab=LOCKB}
C {opin.sym} 440 -330 0 0 {name=p4 lab=OUT}
C {iopin.sym} 580 -330 0 0 {name=p5 lab=VCTL}
C {iopin.sym} 720 -330 0 0 {name=p6 lab=GND}
T {NAND3, IN next to the output} 0 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -100 0 0 {name=MPA W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -70 2 0 {name=l1 lab=NAND}
C {lab_pin.sym} 120 -130 2 0 {name=l2 lab=VCTL}
C {lab_pin.sym} 120 -100 2 0 {name=l3 lab=VCTL}
C {lab_pin.sym} 80 -100 0 0 {name=l4 lab=IN}
T {W 2 u: IN load under 15 fF} 170 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 100 0 0 {name=MPB W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 130 2 0 {name=l5 lab=NAND}
C {lab_pin.sym} 120 70 2 0 {name=l6 lab=VCTL}
C {lab_pin.sym} 120 100 2 0 {name=l7 lab=VCTL}
C {lab_pin.sym} 80 100 0 0 {name=l8 lab=EN}
T {same as MPA} 170 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 300 0 0 {name=MPC W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 330 2 0 {name=l9 lab=NAND}
C {lab_pin.sym} 120 270 2 0 {name=l10 lab=VCTL}
C {lab_pin.sym} 120 300 2 0 {name=l11 lab=VCTL}
C {lab_pin.sym} 80 300 0 0 {name=l12 lab=LOCKB}
T {same as MPA} 170 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 500 0 0 {name=MNA W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 470 2 0 {name=l13 lab=NAND}
C {lab_pin.sym} 120 530 2 0 {name=l14 lab=STACK1}
C {lab_pin.sym} 120 500 2 0 {name=l15 lab=GND}
C {lab_pin.sym} 80 500 0 0 {name=l16 lab=IN}
T {W 3 u: three in series, fall as an inverter} 170 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 700 0 0 {name=MNB W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 670 2 0 {name=l17 lab=STACK1}
C {lab_pin.sym} 120 730 2 0 {name=l18 lab=STACK2}
C {lab_pin.sym} 120 700 2 0 {name=l19 lab=GND}
C {lab_pin.sym} 80 700 0 0 {name=l20 lab=EN}
T {same as MNA} 170 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 900 0 0 {name=MNC W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 870 2 0 {name=l21 lab=STACK2}
C {lab_pin.sym} 120 930 2 0 {name=l22 lab=GND}
C {lab_pin.sym} 120 900 2 0 {name=l23 lab=GND}
C {lab_pin.sym} 80 900 0 0 {name=l24 lab=LOCKB}
T {same as MNA} 170 890 0 0 0.2 0.2 {}
T {inverter chain, taper 4} 600 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -100 0 0 {name=MPI1 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -70 2 0 {name=l25 lab=STAGE1}
C {lab_pin.sym} 720 -130 2 0 {name=l26 lab=VCTL}
C {lab_pin.sym} 720 -100 2 0 {name=l27 lab=VCTL}
C {lab_pin.sym} 680 -100 0 0 {name=l28 lab=NAND}
T {W 4 u nf 1: taper 4} 770 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 150 0 0 {name=MNI1 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 120 2 0 {name=l29 lab=STAGE1}
C {lab_pin.sym} 720 180 2 0 {name=l30 lab=GND}
C {lab_pin.sym} 720 150 2 0 {name=l31 lab=GND}
C {lab_pin.sym} 680 150 0 0 {name=l32 lab=NAND}
T {W 2 u nf 1: P to N 2 to 1} 770 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1150 -100 0 0 {name=MPI2 W=16 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1170 -70 2 0 {name=l33 lab=STAGE2}
C {lab_pin.sym} 1170 -130 2 0 {name=l34 lab=VCTL}
C {lab_pin.sym} 1170 -100 2 0 {name=l35 lab=VCTL}
C {lab_pin.sym} 1130 -100 0 0 {name=l36 lab=STAGE1}
T {W 16 u nf 2: taper 4} 1220 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1150 150 0 0 {name=MNI2 W=8 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1170 120 2 0 {name=l37 lab=STAGE2}
C {lab_pin.sym} 1170 180 2 0 {name=l38 lab=GND}
C {lab_pin.sym} 1170 150 2 0 {name=l39 lab=GND}
C {lab_pin.sym} 1130 150 0 0 {name=l40 lab=STAGE1}
T {W 8 u nf 1: P to N 2 to 1} 1220 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -100 0 0 {name=MPI3 W=64 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -70 2 0 {name=l41 lab=OUT}
C {lab_pin.sym} 1620 -130 2 0 {name=l42 lab=VCTL}
C {lab_pin.sym} 1620 -100 2 0 {name=l43 lab=VCTL}
C {lab_pin.sym} 1580 -100 0 0 {name=l44 lab=STAGE2}
T {W 64 u nf 8: gate rise 0.5 ns} 1670 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 150 0 0 {name=MNI3 W=32 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 120 2 0 {name=l45 lab=OUT}
C {lab_pin.sym} 1620 180 2 0 {name=l46 lab=GND}
C {lab_pin.sym} 1620 150 2 0 {name=l47 lab=GND}
C {lab_pin.sym} 1580 150 0 0 {name=l48 lab=STAGE2}
T {W 32 u nf 4: gate fall 0.5 ns} 1670 140 0 0 0.2 0.2 {}
