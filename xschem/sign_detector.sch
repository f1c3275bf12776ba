v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
sign_detector.sch  common-gate sign comparator of AC
====================================================} 0 -420 0 0 0.3 0.3 {}
C {ipin.sym} 20 -330 0 0 {name=p1 lab=AC}
C {opin.sym} 160 -330 0 0 {name=p2 lab=OUT}
C {ipin.sym} 300 -330 0 0 {name=p3 lab=VBP}
C {ipin.sym} 440 -330 0 0 {name=p4 lab=PD}
C {ipin.sym} 860 -330 0 0 {name=p7 lab=EN}
C {iopin.sym} 580 -330 0 0 {name=p5 lab=VCTL}
C {iopin.sym} 720 -330 0 0 {name=p6 lab=GND}
T {unit sources, 10 uA each} 0 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -100 0 0 {name=MPS1 W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -70 2 0 {name=l1 lab=BIAS}
C {lab_pin.sym} 120 -130 2 0 {name=l2 lab=VS}
C {lab_pin.sym} 120 -100 2 0 {name=l3 lab=VCTL}
C {lab_pin.sym} 80 -100 0 0 {name=l4 lab=VBP}
T {W 4 u L 2 u: unit source} 170 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -100 0 0 {name=MPS2 W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 -70 2 0 {name=l5 lab=SENSE}
C {lab_pin.sym} 520 -130 2 0 {name=l6 lab=VS}
C {lab_pin.sym} 520 -100 2 0 {name=l7 lab=VCTL}
C {lab_pin.sym} 480 -100 0 0 {name=l8 lab=VBP}
T {W 4 u L 2 u: unit source} 570 -110 0 0 0.2 0.2 {}
T {matched common-gate pair} 0 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 200 0 0 {name=MN1 W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 170 2 0 {name=l9 lab=BIAS}
C {lab_pin.sym} 120 230 2 0 {name=l10 lab=GND}
C {lab_pin.sym} 120 200 2 0 {name=l11 lab=GND}
C {lab_pin.sym} 80 200 0 0 {name=l12 lab=BIAS}
T {W 8 u L 1 u: reference at GND} 170 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 200 0 0 {name=MN2 W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 170 2 0 {name=l13 lab=SENSE}
C {lab_pin.sym} 520 230 2 0 {name=l14 lab=AC}
C {lab_pin.sym} 520 200 2 0 {name=l15 lab=GND}
C {lab_pin.sym} 480 200 0 0 {name=l16 lab=BIAS}
T {W 8 u L 1 u: twin of MN1, source on AC} 570 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 450 0 0 {name=MNPD W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 420 2 0 {name=l17 lab=BIAS}
C {lab_pin.sym} 120 480 2 0 {name=l18 lab=GND}
C {lab_pin.sym} 120 450 2 0 {name=l19 lab=GND}
C {lab_pin.sym} 80 450 0 0 {name=l20 lab=OFF}
T {W 1 u: clamps the pair off in power-down and while disabled} 170 440 0 0 0.2 0.2 {}
T {Body of MN2 stays at GND. It matches MN1 at the trip point, and AC below GND only forward-biases a junction that the switch drain already has.} 0 560 0 0 0.25 0.25 {}
T {output NOR, low in power-down and while disabled} 1000 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -100 0 0 {name=MPO1 W=8 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -70 2 0 {name=l21 lab=NORMID}
C {lab_pin.sym} 1120 -130 2 0 {name=l22 lab=VCTL}
C {lab_pin.sym} 1120 -100 2 0 {name=l23 lab=VCTL}
C {lab_pin.sym} 1080 -100 0 0 {name=l24 lab=OFF}
T {W 8 u: wide, keeps the series pair fast} 1170 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 100 0 0 {name=MPO2 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 130 2 0 {name=l25 lab=OUT}
C {lab_pin.sym} 1120 70 2 0 {name=l26 lab=NORMID}
C {lab_pin.sym} 1120 100 2 0 {name=l27 lab=VCTL}
C {lab_pin.sym} 1080 100 0 0 {name=l28 lab=SENSE}
T {W 4 u: sense input, trip near mid-rail} 1170 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 300 0 0 {name=MNO1 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 270 2 0 {name=l29 lab=OUT}
C {lab_pin.sym} 1120 330 2 0 {name=l30 lab=GND}
C {lab_pin.sym} 1120 300 2 0 {name=l31 lab=GND}
C {lab_pin.sym} 1080 300 0 0 {name=l32 lab=SENSE}
T {W 0.5 u: sets the trip level of the sense node} 1170 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 500 0 0 {name=MNO2 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 470 2 0 {name=l33 lab=OUT}
C {lab_pin.sym} 1120 530 2 0 {name=l34 lab=GND}
C {lab_pin.sym} 1120 500 2 0 {name=l35 lab=GND}
C {lab_pin.sym} 1080 500 0 0 {name=l36 lab=OFF}
T {W 0.5 u: holds OUT low in power-down and while disabled} 1170 490 0 0 0.2 0.2 {}
T {enable, EN high; with EN low or PD high both unit sources lose their supply and OUT is held low} 1600 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 -100 0 0 {name=MPE W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 -130 2 0 {name=l201 lab=VCTL}
C {lab_pin.sym} 1720 -70 2 0 {name=l202 lab=VS}
C {lab_pin.sym} 1720 -100 2 0 {name=l203 lab=VCTL}
C {lab_pin.sym} 1680 -100 0 0 {name=l204 lab=OFF}
T {W 4 u: supply switch of both unit sources} 1770 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 500 0 0 {name=MPEI W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 470 2 0 {name=l205 lab=VCTL}
C {lab_pin.sym} 1720 530 2 0 {name=l206 lab=ENB}
C {lab_pin.sym} 1720 500 2 0 {name=l207 lab=VCTL}
C {lab_pin.sym} 1680 500 0 0 {name=l208 lab=EN}
T {W 1 u: enable inverter} 1770 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 700 0 0 {name=MNEI W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 670 2 0 {name=l209 lab=ENB}
C {lab_pin.sym} 1720 730 2 0 {name=l210 lab=GND}
C {lab_pin.sym} 1720 700 2 0 {name=l211 lab=GND}
C {lab_pin.sym} 1680 700 0 0 {name=l212 lab=EN}
T {W 1 u} 1770 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 900 0 0 {name=MPOA W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 870 2 0 {name=l213 lab=VCTL}
C {lab_pin.sym} 1720 930 2 0 {name=l214 lab=OFFMID}
C {lab_pin.sym} 1720 900 2 0 {name=l215 lab=VCTL}
C {lab_pin.sym} 1680 900 0 0 {name=l216 lab=PD}
T {W 2 u: NOR of PD and ENB} 1770 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 1100 0 0 {name=MPOB W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 1070 2 0 {name=l217 lab=OFFMID}
C {lab_pin.sym} 1720 1130 2 0 {name=l218 lab=OFFB}
C {lab_pin.sym} 1720 1100 2 0 {name=l219 lab=VCTL}
C {lab_pin.sym} 1680 1100 0 0 {name=l220 lab=ENB}
T {W 2 u} 1770 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 1300 0 0 {name=MNOA W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 1270 2 0 {name=l221 lab=OFFB}
C {lab_pin.sym} 1720 1330 2 0 {name=l222 lab=GND}
C {lab_pin.sym} 1720 1300 2 0 {name=l223 lab=GND}
C {lab_pin.sym} 1680 1300 0 0 {name=l224 lab=PD}
T {W 1 u} 1770 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 1500 0 0 {name=MNOB W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 1470 2 0 {name=l225 lab=OFFB}
C {lab_pin.sym} 1720 1530 2 0 {name=l226 lab=GND}
C {lab_pin.sym} 1720 1500 2 0 {name=l227 lab=GND}
C {lab_pin.sym} 1680 1500 0 0 {name=l228 lab=ENB}
T {W 1 u} 1770 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 1700 0 0 {name=MPOI W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 1670 2 0 {name=l229 lab=VCTL}
C {lab_pin.sym} 1720 1730 2 0 {name=l230 lab=OFF}
C {lab_pin.sym} 1720 1700 2 0 {name=l231 lab=VCTL}
C {lab_pin.sym} 1680 1700 0 0 {name=l232 lab=OFFB}
T {W 2 u: OFF, high in power-down or while disabled} 1770 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 1900 0 0 {name=MNOI W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1720 1870 2 0 {name=l233 lab=OFF}
C {lab_pin.sym} 1720 1930 2 0 {name=l234 lab=GND}
C {lab_pin.sym} 1720 1900 2 0 {name=l235 lab=GND}
C {lab_pin.sym} 1680 1900 0 0 {name=l236 lab=OFFB}
T {W 1 u} 1770 1890 0 0 0.2 0.2 {}
