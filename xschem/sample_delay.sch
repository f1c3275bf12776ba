v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
sample_delay.sch  replica delay for the sampling clock
====================================================} 0 -420 0 0 0.3 0.3 {}
C {ipin.sym} 20 -330 0 0 {name=p1 lab=IN}
C {opin.sym} 160 -330 0 0 {name=p2 lab=OUT}
C {ipin.sym} 300 -330 0 0 {name=p3 lab=VBP}
C {ipin.sym} 440 -330 0 0 {name=p4 lab=PD}
C {iopin.sym} 580 -330 0 0 {name=p5 lab=VCTL}
C {iopin.sym} 720 -330 0 0 {name=p6 lab=GND}
T {unit sources, 10 uA each} 0 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -100 0 0 {name=MPS1 W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -70 2 0 {name=l1 lab=BIAS}
C {lab_pin.sym} 120 -130 2 0 {name=l2 lab=VCTL}
C {lab_pin.sym} 120 -100 2 0 {name=l3 lab=VCTL}
C {lab_pin.sym} 80 -100 0 0 {name=l4 lab=VBP}
T {W 4 u L 2 u: unit source} 170 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -100 0 0 {name=MPS2 W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -70 2 0 {name=l5 lab=SENSE}
C {lab_pin.sym} 520 -130 2 0 {name=l6 lab=VCTL}
C {lab_pin.sym} 520 -100 2 0 {name=l7 lab=VCTL}
C {lab_pin.sym} 480 -100 0 0 {name=l8 lab=VBP}
T {W 4 u L 2 u: 2 units, the NOR load is then a smaller share} 570 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -100 0 0 {name=MPS3 W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -70 2 0 {name=l9 lab=SENSE}
C {lab_pin.sym} 920 -130 2 0 {name=l10 lab=VCTL}
C {lab_pin.sym} 920 -100 2 0 {name=l11 lab=VCTL}
C {lab_pin.sym} 880 -100 0 0 {name=l12 lab=VBP}
T {W 4 u L 2 u: unit source} 970 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 200 0 0 {name=MN1 W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 170 2 0 {name=l13 lab=BIAS}
C {lab_pin.sym} 120 230 2 0 {name=l14 lab=GND}
C {lab_pin.sym} 120 200 2 0 {name=l15 lab=GND}
C {lab_pin.sym} 80 200 0 0 {name=l16 lab=BIAS}
T {W 8 u L 1 u: as the detector reference} 170 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 200 0 0 {name=MNSW W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 170 2 0 {name=l17 lab=SENSE}
C {lab_pin.sym} 520 230 2 0 {name=l18 lab=SINK}
C {lab_pin.sym} 520 200 2 0 {name=l19 lab=GND}
C {lab_pin.sym} 480 200 0 0 {name=l20 lab=IN}
T {W 4 u L 0.5 u: switch with the power NMOS threshold} 570 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 450 0 0 {name=MN2 W=38 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 420 2 0 {name=l21 lab=SINK}
C {lab_pin.sym} 520 480 2 0 {name=l22 lab=GND}
C {lab_pin.sym} 520 450 2 0 {name=l23 lab=GND}
C {lab_pin.sym} 480 450 0 0 {name=l24 lab=BIAS}
T {W 38 u nf 4: 2.4 times the sources, sets the rise delay} 570 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 450 0 0 {name=MNPD W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 420 2 0 {name=l25 lab=BIAS}
C {lab_pin.sym} 120 480 2 0 {name=l26 lab=GND}
C {lab_pin.sym} 120 450 2 0 {name=l27 lab=GND}
C {lab_pin.sym} 80 450 0 0 {name=l28 lab=PD}
T {W 1 u: clamps the sink off in power-down} 170 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=CFALL model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 270 2 0 {name=l29 lab=SENSE}
C {lab_pin.sym} 900 330 2 0 {name=l30 lab=GND}
T {4.9 x 4.9 u: 2 ns more on the falling edge at 20 uA} 970 290 0 0 0.2 0.2 {}
T {output NOR, low in power-down} 1300 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -100 0 0 {name=MPO1 W=8 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -70 2 0 {name=l31 lab=NORMID}
C {lab_pin.sym} 1420 -130 2 0 {name=l32 lab=VCTL}
C {lab_pin.sym} 1420 -100 2 0 {name=l33 lab=VCTL}
C {lab_pin.sym} 1380 -100 0 0 {name=l34 lab=PD}
T {W 8 u: wide, keeps the series pair fast} 1470 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 100 0 0 {name=MPO2 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 130 2 0 {name=l35 lab=OUT}
C {lab_pin.sym} 1420 70 2 0 {name=l36 lab=NORMID}
C {lab_pin.sym} 1420 100 2 0 {name=l37 lab=VCTL}
C {lab_pin.sym} 1380 100 0 0 {name=l38 lab=SENSE}
T {W 4 u: sense input, trip near mid-rail} 1470 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 300 0 0 {name=MNO1 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 270 2 0 {name=l39 lab=OUT}
C {lab_pin.sym} 1420 330 2 0 {name=l40 lab=GND}
C {lab_pin.sym} 1420 300 2 0 {name=l41 lab=GND}
C {lab_pin.sym} 1380 300 0 0 {name=l42 lab=SENSE}
T {W 0.5 u: sets the trip level of the sense node} 1470 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 500 0 0 {name=MNO2 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 470 2 0 {name=l43 lab=OUT}
C {lab_pin.sym} 1420 530 2 0 {name=l44 lab=GND}
C {lab_pin.sym} 1420 500 2 0 {name=l45 lab=GND}
C {lab_pin.sym} 1380 500 0 0 {name=l46 lab=PD}
T {W 0.5 u: holds OUT low in power-down} 1470 490 0 0 0.2 0.2 {}
