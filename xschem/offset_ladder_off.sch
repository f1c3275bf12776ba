v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
offset_ladder_off.sch  turn-off offset ladder, 740 Ohm units
============================================================} -40 -420 0 0 0.4 0.4 {}
T {Every body is on GND, in the substrate. The switches matter only while AC
sits within 0.1 V of ground, where the body effect is nil, and a junction
that AC forward biases below ground lies beside the power NMOS's own drain
junction, inside its guard ring. An isolated p-well at AC was not needed.} -40 -360 0 0 0.3 0.3 {}
C {iopin.sym} 0 -240 0 0 {name=p1 lab=TOP}
C {iopin.sym} 120 -240 0 0 {name=p2 lab=BOT}
C {ipin.sym} 240 -240 0 0 {name=p3 lab=BY0}
C {ipin.sym} 360 -240 0 0 {name=p4 lab=BY1}
C {ipin.sym} 480 -240 0 0 {name=p5 lab=BY2}
C {ipin.sym} 600 -240 0 0 {name=p6 lab=SHORT}
C {iopin.sym} 720 -240 0 0 {name=p7 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 0 0 0 {name=RF0 L=1.52 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 2 0 {name=l1 lab=TOP}
C {lab_pin.sym} 100 30 2 0 {name=l2 lab=F1}
C {lab_pin.sym} 80 0 0 0 {name=l3 lab=GND}
T {fixed part, 8 units of 630 Ohm: centres the code in the rect
loop at ss 0 C and ff 85 C on the drawn half} 150 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 0 0 0 {name=RF1 L=1.52 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -30 2 0 {name=l4 lab=F1}
C {lab_pin.sym} 520 30 2 0 {name=l5 lab=F2}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 940 0 0 0 {name=RF2 L=1.52 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 940 -30 2 0 {name=l7 lab=F2}
C {lab_pin.sym} 940 30 2 0 {name=l8 lab=F3}
C {lab_pin.sym} 920 0 0 0 {name=l9 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 940 240 0 0 {name=R2_0 L=2.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 940 210 2 0 {name=l25 lab=T2}
C {lab_pin.sym} 940 270 2 0 {name=l26 lab=S2_1}
C {lab_pin.sym} 920 240 0 0 {name=l27 lab=GND}
T {4R segment of units, L 2.0 for 740 Ohm: a larger unit
steps the turn-off by more than 0.7 ns at ff 85 C} 990 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1360 240 0 0 {name=R2_1 L=2.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 210 2 0 {name=l28 lab=S2_1}
C {lab_pin.sym} 1360 270 2 0 {name=l29 lab=S2_2}
C {lab_pin.sym} 1340 240 0 0 {name=l30 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 1780 240 0 0 {name=R2_2 L=2.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1780 210 2 0 {name=l31 lab=S2_2}
C {lab_pin.sym} 1780 270 2 0 {name=l32 lab=S2_3}
C {lab_pin.sym} 1760 240 0 0 {name=l33 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 240 0 0 {name=R2_3 L=2.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 210 2 0 {name=l34 lab=S2_3}
C {lab_pin.sym} 2200 270 2 0 {name=l35 lab=T1}
C {lab_pin.sym} 2180 240 0 0 {name=l36 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 480 0 0 {name=MB2 W=16 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 450 2 0 {name=l37 lab=T2}
C {lab_pin.sym} 80 480 0 0 {name=l38 lab=BY2}
C {lab_pin.sym} 120 510 2 0 {name=l39 lab=T1}
C {lab_pin.sym} 120 480 2 0 {name=l40 lab=GND}
T {Ron under a tenth of 4R at VCTL 1.9 V} 150 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 520 480 0 0 {name=R1_0 L=2.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 520 450 2 0 {name=l41 lab=T1}
C {lab_pin.sym} 520 510 2 0 {name=l42 lab=S1_1}
C {lab_pin.sym} 500 480 0 0 {name=l43 lab=GND}
T {2R segment of units} 570 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 940 480 0 0 {name=R1_1 L=2.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 940 450 2 0 {name=l44 lab=S1_1}
C {lab_pin.sym} 940 510 2 0 {name=l45 lab=T0}
C {lab_pin.sym} 920 480 0 0 {name=l46 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 480 0 0 {name=MB1 W=32 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 450 2 0 {name=l47 lab=T1}
C {lab_pin.sym} 1340 480 0 0 {name=l48 lab=BY1}
C {lab_pin.sym} 1380 510 2 0 {name=l49 lab=T0}
C {lab_pin.sym} 1380 480 2 0 {name=l50 lab=GND}
T {Ron under a tenth of 2R at VCTL 1.9 V} 1410 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1780 480 0 0 {name=R0_0 L=2.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1780 450 2 0 {name=l51 lab=T0}
C {lab_pin.sym} 1780 510 2 0 {name=l52 lab=BOT}
C {lab_pin.sym} 1760 480 0 0 {name=l53 lab=GND}
T {1R segment of units} 1830 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 480 0 0 {name=MB0 W=64 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 450 2 0 {name=l54 lab=T0}
C {lab_pin.sym} 2180 480 0 0 {name=l55 lab=BY0}
C {lab_pin.sym} 2220 510 2 0 {name=l56 lab=BOT}
C {lab_pin.sym} 2220 480 2 0 {name=l57 lab=GND}
T {Ron under a tenth of 1R at VCTL 1.9 V} 2250 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 720 0 0 {name=MSHORT W=24 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 690 2 0 {name=l58 lab=TOP}
C {lab_pin.sym} 80 720 0 0 {name=l59 lab=SHORT}
C {lab_pin.sym} 120 750 2 0 {name=l60 lab=BOT}
C {lab_pin.sym} 120 720 2 0 {name=l61 lab=GND}
T {mode switch, shorts the whole ladder; W 24 u holds INP
within 10 mV of AC at the on trip (AC +0.5 V, VCTL 1.9 V, ss 0 C)} 150 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1360 0 0 0 {name=RF3 L=1.52 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 -30 2 0 {name=l10 lab=F3}
C {lab_pin.sym} 1360 30 2 0 {name=l11 lab=F4}
C {lab_pin.sym} 1340 0 0 0 {name=l12 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 1780 0 0 0 {name=RF4 L=1.52 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1780 -30 2 0 {name=l13 lab=F4}
C {lab_pin.sym} 1780 30 2 0 {name=l14 lab=F5}
C {lab_pin.sym} 1760 0 0 0 {name=l15 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 0 0 0 {name=RF5 L=1.52 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -30 2 0 {name=l16 lab=F5}
C {lab_pin.sym} 2200 30 2 0 {name=l17 lab=F6}
C {lab_pin.sym} 2180 0 0 0 {name=l18 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 2620 0 0 0 {name=RF6 L=1.52 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2620 -30 2 0 {name=lf6a lab=F6}
C {lab_pin.sym} 2620 30 2 0 {name=lf6b lab=F7}
C {lab_pin.sym} 2600 0 0 0 {name=lf6c lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 3040 0 0 0 {name=RF7 L=1.52 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3040 -30 2 0 {name=lf7a lab=F7}
C {lab_pin.sym} 3040 30 2 0 {name=lf7b lab=T2}
C {lab_pin.sym} 3020 0 0 0 {name=lf7c lab=GND}
