v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
offset_ladder_on.sch  turn-on offset ladder, 10.5 kOhm units
============================================================} -40 -420 0 0 0.4 0.4 {}
C {iopin.sym} 0 -240 0 0 {name=p1 lab=TOP}
C {iopin.sym} 120 -240 0 0 {name=p2 lab=BOT}
C {ipin.sym} 240 -240 0 0 {name=p3 lab=BY0}
C {ipin.sym} 360 -240 0 0 {name=p4 lab=BY1}
C {ipin.sym} 480 -240 0 0 {name=p5 lab=BY2}
C {ipin.sym} 600 -240 0 0 {name=p6 lab=SHORT}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 0 0 0 {name=RF0 L=9.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 2 0 {name=l1 lab=TOP}
C {lab_pin.sym} 100 30 2 0 {name=l2 lab=F1}
C {lab_pin.sym} 80 0 0 0 {name=l3 lab=BOT}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 0 0 0 {name=RF1 L=9.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 2 0 {name=lf1a lab=F1}
C {lab_pin.sym} 520 30 2 0 {name=lf1b lab=F2}
C {lab_pin.sym} 500 0 0 0 {name=lf1c lab=BOT}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 0 0 0 {name=RF2 L=9.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 -30 2 0 {name=lf2a lab=F2}
C {lab_pin.sym} 940 30 2 0 {name=lf2b lab=T2}
C {lab_pin.sym} 920 0 0 0 {name=lf2c lab=BOT}
T {fixed part, three units: centres the code in the rect loop
at ss 0 C and ff 85 C on the drawn half} 150 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 240 0 0 {name=R2_0 L=9.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 210 2 0 {name=l19 lab=T2}
C {lab_pin.sym} 100 270 2 0 {name=l20 lab=S2_1}
C {lab_pin.sym} 80 240 0 0 {name=l21 lab=BOT}
T {4R segment of units, L 9.59 for 10.5 kOhm: a smaller unit
leaves the corners more than five codes apart} 150 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 240 0 0 {name=R2_1 L=9.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 210 2 0 {name=l22 lab=S2_1}
C {lab_pin.sym} 520 270 2 0 {name=l23 lab=S2_2}
C {lab_pin.sym} 500 240 0 0 {name=l24 lab=BOT}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 240 0 0 {name=R2_2 L=9.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 210 2 0 {name=l25 lab=S2_2}
C {lab_pin.sym} 940 270 2 0 {name=l26 lab=S2_3}
C {lab_pin.sym} 920 240 0 0 {name=l27 lab=BOT}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 240 0 0 {name=R2_3 L=9.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 210 2 0 {name=l28 lab=S2_3}
C {lab_pin.sym} 1360 270 2 0 {name=l29 lab=T1}
C {lab_pin.sym} 1340 240 0 0 {name=l30 lab=BOT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 240 0 0 {name=MB2 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 210 2 0 {name=l31 lab=T2}
C {lab_pin.sym} 1760 240 0 0 {name=l32 lab=BY2}
C {lab_pin.sym} 1800 270 2 0 {name=l33 lab=T1}
C {lab_pin.sym} 1800 240 2 0 {name=l34 lab=BOT}
T {Ron under a tenth of 4R at VCTL 1.9 V} 1830 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 240 0 0 {name=R1_0 L=9.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 210 2 0 {name=l35 lab=T1}
C {lab_pin.sym} 2200 270 2 0 {name=l36 lab=S1_1}
C {lab_pin.sym} 2180 240 0 0 {name=l37 lab=BOT}
T {2R segment of units} 2250 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 480 0 0 {name=R1_1 L=9.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 450 2 0 {name=l38 lab=S1_1}
C {lab_pin.sym} 100 510 2 0 {name=l39 lab=T0}
C {lab_pin.sym} 80 480 0 0 {name=l40 lab=BOT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 480 0 0 {name=MB1 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 450 2 0 {name=l41 lab=T1}
C {lab_pin.sym} 500 480 0 0 {name=l42 lab=BY1}
C {lab_pin.sym} 540 510 2 0 {name=l43 lab=T0}
C {lab_pin.sym} 540 480 2 0 {name=l44 lab=BOT}
T {Ron under a tenth of 2R at VCTL 1.9 V} 570 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 480 0 0 {name=R0_0 L=9.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 450 2 0 {name=l45 lab=T0}
C {lab_pin.sym} 940 510 2 0 {name=l46 lab=BOT}
C {lab_pin.sym} 920 480 0 0 {name=l47 lab=BOT}
T {1R segment of units} 990 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 480 0 0 {name=MB0 W=8 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 450 2 0 {name=l48 lab=T0}
C {lab_pin.sym} 1340 480 0 0 {name=l49 lab=BY0}
C {lab_pin.sym} 1380 510 2 0 {name=l50 lab=BOT}
C {lab_pin.sym} 1380 480 2 0 {name=l51 lab=BOT}
T {Ron under a tenth of 1R at VCTL 1.9 V} 1410 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 480 0 0 {name=MSHORT W=16 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 450 2 0 {name=l52 lab=TOP}
C {lab_pin.sym} 1760 480 0 0 {name=l53 lab=SHORT}
C {lab_pin.sym} 1800 510 2 0 {name=l54 lab=BOT}
C {lab_pin.sym} 1800 480 2 0 {name=l55 lab=BOT}
T {mode switch, shorts the whole ladder} 1830 440 0 0 0.2 0.2 {}
