v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
level_up_set.sch  VDD to VCTL level shifter, reads high without VDD
============================================} -200 -520 0 0 0.4 0.4 {}
C {ipin.sym} -150 -400 0 0 {name=p1 lab=IN}
C {opin.sym} -150 -370 0 0 {name=p2 lab=OUT}
C {opin.sym} -150 -340 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -150 -310 0 0 {name=p4 lab=VDD}
C {iopin.sym} -150 -280 0 0 {name=p5 lab=VCTL}
C {iopin.sym} -150 -250 0 0 {name=p6 lab=GND}
T {Input inverter on VDD} -60 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -150 0 0 {name=Min_p W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -120 2 0 {name=l7 lab=in_b}
C {lab_pin.sym} 20 -180 2 0 {name=l8 lab=VDD}
C {lab_pin.sym} 20 -150 2 0 {name=l9 lab=VDD}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=IN}
T {W 2: full swing at VDD 1.62 V, ss} 110 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -30 0 0 {name=Min_n W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -60 2 0 {name=l11 lab=in_b}
C {lab_pin.sym} 20 0 2 0 {name=l12 lab=GND}
C {lab_pin.sym} 20 -30 2 0 {name=l13 lab=GND}
C {lab_pin.sym} -20 -30 0 0 {name=l14 lab=IN}
T {minimum size} 110 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 90 0 0 {name=Min_hold W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 60 2 0 {name=l15 lab=in_b}
C {lab_pin.sym} 20 120 2 0 {name=l16 lab=GND}
C {lab_pin.sym} 20 90 2 0 {name=l17 lab=GND}
C {lab_pin.sym} -20 90 0 0 {name=l18 lab=node_b}
T {W 0.42 L 20: holds in_b low while VDD is absent, weaker than Min_p} 110 80 0 0 0.15 0.15 {}
T {Latch} 640 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -150 0 0 {name=Mpull_a W=6 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -180 2 0 {name=l19 lab=node_a}
C {lab_pin.sym} 720 -120 2 0 {name=l20 lab=GND}
C {lab_pin.sym} 720 -150 2 0 {name=l21 lab=GND}
C {lab_pin.sym} 680 -150 0 0 {name=l22 lab=IN}
T {W 6: overpowers the strong load at Vgs 1.62 V, VCTL 3.4 V} 810 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -30 0 0 {name=Mpull_b W=6 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -60 2 0 {name=l23 lab=node_b}
C {lab_pin.sym} 720 0 2 0 {name=l24 lab=GND}
C {lab_pin.sym} 720 -30 2 0 {name=l25 lab=GND}
C {lab_pin.sym} 680 -30 0 0 {name=l26 lab=in_b}
T {matched to Mpull_a} 810 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 90 0 0 {name=Mload_a W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 120 2 0 {name=l27 lab=node_a}
C {lab_pin.sym} 720 60 2 0 {name=l28 lab=VCTL}
C {lab_pin.sym} 720 90 2 0 {name=l29 lab=VCTL}
C {lab_pin.sym} 680 90 0 0 {name=l30 lab=node_b}
T {W 0.42 L 1: weak load} 810 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 210 0 0 {name=Mload_b W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 240 2 0 {name=l31 lab=node_b}
C {lab_pin.sym} 720 180 2 0 {name=l32 lab=VCTL}
C {lab_pin.sym} 720 210 2 0 {name=l33 lab=VCTL}
C {lab_pin.sym} 680 210 0 0 {name=l34 lab=node_a}
T {W 1 L 1: stronger load sets the power-up state} 810 200 0 0 0.15 0.15 {}
T {Power-up skew} 1340 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -150 0 0 {name=Mskew W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -180 2 0 {name=l35 lab=node_a}
C {lab_pin.sym} 1420 -120 2 0 {name=l36 lab=GND}
C {lab_pin.sym} 1420 -150 2 0 {name=l37 lab=GND}
C {lab_pin.sym} 1380 -150 0 0 {name=l38 lab=node_b}
T {holds node_a low once node_b rises} 1510 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -30 0 0 {name=Mskew_cap W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -60 2 0 {name=l39 lab=GND}
C {lab_pin.sym} 1420 0 2 0 {name=l40 lab=GND}
C {lab_pin.sym} 1420 -30 2 0 {name=l41 lab=GND}
C {lab_pin.sym} 1380 -30 0 0 {name=l42 lab=node_a}
T {MOS capacitor: node_a lags the supply} 1510 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 90 0 0 {name=Mskew_couple W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 120 2 0 {name=l43 lab=VCTL}
C {lab_pin.sym} 1420 60 2 0 {name=l44 lab=VCTL}
C {lab_pin.sym} 1420 90 2 0 {name=l45 lab=VCTL}
C {lab_pin.sym} 1380 90 0 0 {name=l46 lab=node_b}
T {MOS capacitor: node_b follows the supply} 1510 80 0 0 0.15 0.15 {}
T {Output buffers} 2040 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -150 0 0 {name=Mout_p W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -120 2 0 {name=l47 lab=OUT}
C {lab_pin.sym} 2120 -180 2 0 {name=l48 lab=VCTL}
C {lab_pin.sym} 2120 -150 2 0 {name=l49 lab=VCTL}
C {lab_pin.sym} 2080 -150 0 0 {name=l50 lab=node_a}
T {W 2: drives 120 fF in a few ns} 2210 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -30 0 0 {name=Mout_n W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -60 2 0 {name=l51 lab=OUT}
C {lab_pin.sym} 2120 0 2 0 {name=l52 lab=GND}
C {lab_pin.sym} 2120 -30 2 0 {name=l53 lab=GND}
C {lab_pin.sym} 2080 -30 0 0 {name=l54 lab=node_a}
T {half the PMOS width} 2210 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 90 0 0 {name=Moutb_p W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 120 2 0 {name=l55 lab=OUTB}
C {lab_pin.sym} 2120 60 2 0 {name=l56 lab=VCTL}
C {lab_pin.sym} 2120 90 2 0 {name=l57 lab=VCTL}
C {lab_pin.sym} 2080 90 0 0 {name=l58 lab=node_b}
T {same as OUT, equal latch loads} 2210 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 210 0 0 {name=Moutb_n W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 180 2 0 {name=l59 lab=OUTB}
C {lab_pin.sym} 2120 240 2 0 {name=l60 lab=GND}
C {lab_pin.sym} 2120 210 2 0 {name=l61 lab=GND}
C {lab_pin.sym} 2080 210 0 0 {name=l62 lab=node_b}
T {half the PMOS width} 2210 200 0 0 0.15 0.15 {}
