v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
offset_ladder_on.sch  turn-on offset ladder, 10 kOhm units
============================================} -200 -520 0 0 0.4 0.4 {}
C {iopin.sym} -150 -400 0 0 {name=p1 lab=TOP}
C {iopin.sym} -150 -370 0 0 {name=p2 lab=BOT}
C {ipin.sym} -150 -340 0 0 {name=p3 lab=BY0}
C {ipin.sym} -150 -310 0 0 {name=p4 lab=BY1}
C {ipin.sym} -150 -280 0 0 {name=p5 lab=BY2}
C {ipin.sym} -150 -250 0 0 {name=p6 lab=SHORT}
T {Fixed part, 3.5 units} 540 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -150 0 0 {name=RF_0
L=9.1
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -180 2 0 {name=l1 lab=TOP}
C {lab_pin.sym} 600 -120 2 0 {name=l2 lab=rf_1}
C {lab_pin.sym} 580 -150 0 0 {name=l3 lab=BOT}
T {units of the reference string; 3.5 units keep 10 mV steps at VCTL 1.9 V} 710 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -30 0 0 {name=RF_1
L=9.1
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -60 2 0 {name=l4 lab=rf_1}
C {lab_pin.sym} 600 0 2 0 {name=l5 lab=rf_2}
C {lab_pin.sym} 580 -30 0 0 {name=l6 lab=BOT}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 90 0 0 {name=RF_2
L=9.1
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 60 2 0 {name=l7 lab=rf_2}
C {lab_pin.sym} 600 120 2 0 {name=l8 lab=F3}
C {lab_pin.sym} 580 90 0 0 {name=l9 lab=BOT}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 210 0 0 {name=RFH_0
L=9.1
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 180 2 0 {name=l10 lab=F3}
C {lab_pin.sym} 600 240 2 0 {name=l11 lab=T2}
C {lab_pin.sym} 580 210 0 0 {name=l12 lab=BOT}
T {half unit as a parallel pair} 710 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 330 0 0 {name=RFH_1
L=9.1
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 300 2 0 {name=l13 lab=F3}
C {lab_pin.sym} 600 360 2 0 {name=l14 lab=T2}
C {lab_pin.sym} 580 330 0 0 {name=l15 lab=BOT}
T {Code segments} 1140 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -150 0 0 {name=R2_0
L=9.1
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -180 2 0 {name=l16 lab=T2}
C {lab_pin.sym} 1200 -120 2 0 {name=l17 lab=r2_1}
C {lab_pin.sym} 1180 -150 0 0 {name=l18 lab=BOT}
T {4R} 1310 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -30 0 0 {name=R2_1
L=9.1
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -60 2 0 {name=l19 lab=r2_1}
C {lab_pin.sym} 1200 0 2 0 {name=l20 lab=r2_2}
C {lab_pin.sym} 1180 -30 0 0 {name=l21 lab=BOT}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 90 0 0 {name=R2_2
L=9.1
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 60 2 0 {name=l22 lab=r2_2}
C {lab_pin.sym} 1200 120 2 0 {name=l23 lab=r2_3}
C {lab_pin.sym} 1180 90 0 0 {name=l24 lab=BOT}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 210 0 0 {name=R2_3
L=9.1
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 180 2 0 {name=l25 lab=r2_3}
C {lab_pin.sym} 1200 240 2 0 {name=l26 lab=T1}
C {lab_pin.sym} 1180 210 0 0 {name=l27 lab=BOT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 330 0 0 {name=MB2 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 300 2 0 {name=l28 lab=T2}
C {lab_pin.sym} 1220 360 2 0 {name=l29 lab=T1}
C {lab_pin.sym} 1220 330 2 0 {name=l30 lab=BOT}
C {lab_pin.sym} 1180 330 0 0 {name=l31 lab=BY2}
T {Ron under a tenth of 4R at VCTL 1.9 V} 1310 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 450 0 0 {name=R1_0
L=9.1
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 420 2 0 {name=l32 lab=T1}
C {lab_pin.sym} 1200 480 2 0 {name=l33 lab=r1_1}
C {lab_pin.sym} 1180 450 0 0 {name=l34 lab=BOT}
T {2R} 1310 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 570 0 0 {name=R1_1
L=9.1
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 540 2 0 {name=l35 lab=r1_1}
C {lab_pin.sym} 1200 600 2 0 {name=l36 lab=T0}
C {lab_pin.sym} 1180 570 0 0 {name=l37 lab=BOT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 690 0 0 {name=MB1 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 660 2 0 {name=l38 lab=T1}
C {lab_pin.sym} 1220 720 2 0 {name=l39 lab=T0}
C {lab_pin.sym} 1220 690 2 0 {name=l40 lab=BOT}
C {lab_pin.sym} 1180 690 0 0 {name=l41 lab=BY1}
T {Ron under a tenth of 2R at VCTL 1.9 V} 1310 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 810 0 0 {name=R0_0
L=9.1
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 780 2 0 {name=l42 lab=T0}
C {lab_pin.sym} 1200 840 2 0 {name=l43 lab=BOT}
C {lab_pin.sym} 1180 810 0 0 {name=l44 lab=BOT}
T {1R} 1310 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 930 0 0 {name=MB0 W=8 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 900 2 0 {name=l45 lab=T0}
C {lab_pin.sym} 1220 960 2 0 {name=l46 lab=BOT}
C {lab_pin.sym} 1220 930 2 0 {name=l47 lab=BOT}
C {lab_pin.sym} 1180 930 0 0 {name=l48 lab=BY0}
T {Ron under a tenth of 1R at VCTL 1.9 V} 1310 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1050 0 0 {name=MSHORT W=16 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1020 2 0 {name=l49 lab=TOP}
C {lab_pin.sym} 1220 1080 2 0 {name=l50 lab=BOT}
C {lab_pin.sym} 1220 1050 2 0 {name=l51 lab=BOT}
C {lab_pin.sym} 1180 1050 0 0 {name=l52 lab=SHORT}
T {mode switch, shorts the whole ladder} 1310 1040 0 0 0.15 0.15 {}
