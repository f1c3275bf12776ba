v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
power_pmos.sch  cross-coupled PMOS rectifier pair
====================================================} 0 -420 0 0 0.3 0.3 {}
C {iopin.sym} 20 -330 0 0 {name=p1 lab=AC1}
C {iopin.sym} 160 -330 0 0 {name=p2 lab=AC2}
C {iopin.sym} 300 -330 0 0 {name=p3 lab=VRECT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 0 0 0 {name=MP1A W=650 L=0.5 nf=26 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 30 2 0 {name=l1 lab=AC1}
C {lab_pin.sym} 120 -30 2 0 {name=l2 lab=VRECT}
C {lab_pin.sym} 120 0 2 0 {name=l3 lab=VRECT}
C {lab_pin.sym} 80 0 0 0 {name=l4 lab=AC2}
T {W 2 x 650 u nf 26: Rp under 7.5 Ohm at Vsg 2.5 V} 170 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MP1B W=650 L=0.5 nf=26 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 30 2 0 {name=l5 lab=AC1}
C {lab_pin.sym} 620 -30 2 0 {name=l6 lab=VRECT}
C {lab_pin.sym} 620 0 2 0 {name=l7 lab=VRECT}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=AC2}
T {second half of MP1} 670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 250 0 0 {name=MP2A W=650 L=0.5 nf=26 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 280 2 0 {name=l9 lab=AC2}
C {lab_pin.sym} 120 220 2 0 {name=l10 lab=VRECT}
C {lab_pin.sym} 120 250 2 0 {name=l11 lab=VRECT}
C {lab_pin.sym} 80 250 0 0 {name=l12 lab=AC1}
T {same as MP1A} 170 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 250 0 0 {name=MP2B W=650 L=0.5 nf=26 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 280 2 0 {name=l13 lab=AC2}
C {lab_pin.sym} 620 220 2 0 {name=l14 lab=VRECT}
C {lab_pin.sym} 620 250 2 0 {name=l15 lab=VRECT}
C {lab_pin.sym} 580 250 0 0 {name=l16 lab=AC1}
T {second half of MP2} 670 240 0 0 0.2 0.2 {}
T {Each side is split in two because the kit's models bin W up to 1010 u per instance.} 0 420 0 0 0.25 0.25 {}
