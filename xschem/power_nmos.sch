v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
power_nmos.sch  low-side rectifier switch
====================================================} 0 -420 0 0 0.3 0.3 {}
C {iopin.sym} 20 -330 0 0 {name=p1 lab=AC}
C {ipin.sym} 160 -330 0 0 {name=p2 lab=GATE}
C {iopin.sym} 300 -330 0 0 {name=p3 lab=PGND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 0 0 0 {name=MN W=460 L=0.5 nf=46 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -30 2 0 {name=l1 lab=AC}
C {lab_pin.sym} 120 30 2 0 {name=l2 lab=PGND}
C {lab_pin.sym} 120 0 2 0 {name=l3 lab=PGND}
C {lab_pin.sym} 80 0 0 0 {name=l4 lab=GATE}
T {W 460 u nf 46: Rn 6 Ohm at 2.6 V, sum with Rp under 20 Ohm at ss 85 C} 170 -10 0 0 0.2 0.2 {}
