v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
offset_ladder_off.sch  turn-off offset ladder, 900 Ohm units
============================================} -200 -520 0 0 0.4 0.4 {}
C {iopin.sym} -150 -400 0 0 {name=p1 lab=TOP}
C {iopin.sym} -150 -370 0 0 {name=p2 lab=BOT}
C {ipin.sym} -150 -340 0 0 {name=p3 lab=BY0}
C {ipin.sym} -150 -310 0 0 {name=p4 lab=BY1}
C {ipin.sym} -150 -280 0 0 {name=p5 lab=BY2}
C {ipin.sym} -150 -250 0 0 {name=p6 lab=SHORT}
C {iopin.sym} -150 -220 0 0 {name=p7 lab=GND}
T {Every body is on GND, in the substrate. The switches matter only while AC
sits within 0.1 V of ground, where the body effect is nil, and a junction
that AC forward biases below ground lies beside the power NMOS's own drain
junction, inside its guard ring. An isolated p-well at AC was not needed.} -40 -360 0 0 0.3 0.3 {}
T {Fixed part, seven units} 540 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -150 0 0 {name=RF0A
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -180 2 0 {name=l1 lab=TOP}
C {lab_pin.sym} 600 -120 2 0 {name=l2 lab=F1}
C {lab_pin.sym} 580 -150 0 0 {name=l3 lab=GND}
T {units of two L 6.6 in parallel, 900 Ohm: heads under 15%} 710 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -30 0 0 {name=RF0B
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -60 2 0 {name=l4 lab=TOP}
C {lab_pin.sym} 600 0 2 0 {name=l5 lab=F1}
C {lab_pin.sym} 580 -30 0 0 {name=l6 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 90 0 0 {name=RF1A
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 60 2 0 {name=l7 lab=F1}
C {lab_pin.sym} 600 120 2 0 {name=l8 lab=F2}
C {lab_pin.sym} 580 90 0 0 {name=l9 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 210 0 0 {name=RF1B
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 180 2 0 {name=l10 lab=F1}
C {lab_pin.sym} 600 240 2 0 {name=l11 lab=F2}
C {lab_pin.sym} 580 210 0 0 {name=l12 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 330 0 0 {name=RF2A
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 300 2 0 {name=l13 lab=F2}
C {lab_pin.sym} 600 360 2 0 {name=l14 lab=F3}
C {lab_pin.sym} 580 330 0 0 {name=l15 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 450 0 0 {name=RF2B
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 420 2 0 {name=l16 lab=F2}
C {lab_pin.sym} 600 480 2 0 {name=l17 lab=F3}
C {lab_pin.sym} 580 450 0 0 {name=l18 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 570 0 0 {name=RF3A
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 540 2 0 {name=l19 lab=F3}
C {lab_pin.sym} 600 600 2 0 {name=l20 lab=F4}
C {lab_pin.sym} 580 570 0 0 {name=l21 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 690 0 0 {name=RF3B
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 660 2 0 {name=l22 lab=F3}
C {lab_pin.sym} 600 720 2 0 {name=l23 lab=F4}
C {lab_pin.sym} 580 690 0 0 {name=l24 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 810 0 0 {name=RF4A
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 780 2 0 {name=l25 lab=F4}
C {lab_pin.sym} 600 840 2 0 {name=l26 lab=F5}
C {lab_pin.sym} 580 810 0 0 {name=l27 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 930 0 0 {name=RF4B
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 900 2 0 {name=l28 lab=F4}
C {lab_pin.sym} 600 960 2 0 {name=l29 lab=F5}
C {lab_pin.sym} 580 930 0 0 {name=l30 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 810 0 0 {name=RF5A
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 780 2 0 {name=l191 lab=F5}
C {lab_pin.sym} 900 840 2 0 {name=l192 lab=F6}
C {lab_pin.sym} 880 810 0 0 {name=l197 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 930 0 0 {name=RF5B
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 900 2 0 {name=l194 lab=F5}
C {lab_pin.sym} 900 960 2 0 {name=l195 lab=F6}
C {lab_pin.sym} 880 930 0 0 {name=l196 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1050 0 0 {name=RFTA
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1020 2 0 {name=l31 lab=F6}
C {lab_pin.sym} 600 1080 2 0 {name=l32 lab=T2}
C {lab_pin.sym} 580 1050 0 0 {name=l33 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1170 0 0 {name=RFTB
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1140 2 0 {name=l34 lab=F6}
C {lab_pin.sym} 600 1200 2 0 {name=l35 lab=T2}
C {lab_pin.sym} 580 1170 0 0 {name=l36 lab=GND}
T {Code segments} 1140 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 -150 0 0 {name=R2_0A
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -180 2 0 {name=l37 lab=T2}
C {lab_pin.sym} 1200 -120 2 0 {name=l38 lab=S2_1}
C {lab_pin.sym} 1180 -150 0 0 {name=l39 lab=GND}
T {4R} 1310 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 -30 0 0 {name=R2_0B
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -60 2 0 {name=l40 lab=T2}
C {lab_pin.sym} 1200 0 2 0 {name=l41 lab=S2_1}
C {lab_pin.sym} 1180 -30 0 0 {name=l42 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 90 0 0 {name=R2_1A
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 60 2 0 {name=l43 lab=S2_1}
C {lab_pin.sym} 1200 120 2 0 {name=l44 lab=S2_2}
C {lab_pin.sym} 1180 90 0 0 {name=l45 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 210 0 0 {name=R2_1B
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 180 2 0 {name=l46 lab=S2_1}
C {lab_pin.sym} 1200 240 2 0 {name=l47 lab=S2_2}
C {lab_pin.sym} 1180 210 0 0 {name=l48 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 330 0 0 {name=R2_2A
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 300 2 0 {name=l49 lab=S2_2}
C {lab_pin.sym} 1200 360 2 0 {name=l50 lab=S2_3}
C {lab_pin.sym} 1180 330 0 0 {name=l51 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 450 0 0 {name=R2_2B
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 420 2 0 {name=l52 lab=S2_2}
C {lab_pin.sym} 1200 480 2 0 {name=l53 lab=S2_3}
C {lab_pin.sym} 1180 450 0 0 {name=l54 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 570 0 0 {name=R2_3A
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 540 2 0 {name=l55 lab=S2_3}
C {lab_pin.sym} 1200 600 2 0 {name=l56 lab=T1}
C {lab_pin.sym} 1180 570 0 0 {name=l57 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 690 0 0 {name=R2_3B
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 660 2 0 {name=l58 lab=S2_3}
C {lab_pin.sym} 1200 720 2 0 {name=l59 lab=T1}
C {lab_pin.sym} 1180 690 0 0 {name=l60 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 810 0 0 {name=MB2 W=16 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 780 2 0 {name=l61 lab=T2}
C {lab_pin.sym} 1220 840 2 0 {name=l62 lab=T1}
C {lab_pin.sym} 1220 810 2 0 {name=l63 lab=GND}
C {lab_pin.sym} 1180 810 0 0 {name=l64 lab=BY2}
T {Ron under a tenth of 4R at VCTL 1.9 V} 1310 800 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 930 0 0 {name=R1_0A
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 900 2 0 {name=l65 lab=T1}
C {lab_pin.sym} 1200 960 2 0 {name=l66 lab=S1_1}
C {lab_pin.sym} 1180 930 0 0 {name=l67 lab=GND}
T {2R} 1310 920 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1050 0 0 {name=R1_0B
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 1020 2 0 {name=l68 lab=T1}
C {lab_pin.sym} 1200 1080 2 0 {name=l69 lab=S1_1}
C {lab_pin.sym} 1180 1050 0 0 {name=l70 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1170 0 0 {name=R1_1A
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 1140 2 0 {name=l71 lab=S1_1}
C {lab_pin.sym} 1200 1200 2 0 {name=l72 lab=T0}
C {lab_pin.sym} 1180 1170 0 0 {name=l73 lab=GND}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1290 0 0 {name=R1_1B
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 1260 2 0 {name=l74 lab=S1_1}
C {lab_pin.sym} 1200 1320 2 0 {name=l75 lab=T0}
C {lab_pin.sym} 1180 1290 0 0 {name=l76 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1410 0 0 {name=MB1 W=32 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1380 2 0 {name=l77 lab=T1}
C {lab_pin.sym} 1220 1440 2 0 {name=l78 lab=T0}
C {lab_pin.sym} 1220 1410 2 0 {name=l79 lab=GND}
C {lab_pin.sym} 1180 1410 0 0 {name=l80 lab=BY1}
T {Ron under a tenth of 2R at VCTL 1.9 V} 1310 1400 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1530 0 0 {name=R0_0A
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 1500 2 0 {name=l81 lab=T0}
C {lab_pin.sym} 1200 1560 2 0 {name=l82 lab=BOT}
C {lab_pin.sym} 1180 1530 0 0 {name=l83 lab=GND}
T {1R} 1310 1520 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 1650 0 0 {name=R0_0B
L=6.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 1620 2 0 {name=l84 lab=T0}
C {lab_pin.sym} 1200 1680 2 0 {name=l85 lab=BOT}
C {lab_pin.sym} 1180 1650 0 0 {name=l86 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1770 0 0 {name=MB0 W=64 L=0.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1740 2 0 {name=l87 lab=T0}
C {lab_pin.sym} 1220 1800 2 0 {name=l88 lab=BOT}
C {lab_pin.sym} 1220 1770 2 0 {name=l89 lab=GND}
C {lab_pin.sym} 1180 1770 0 0 {name=l90 lab=BY0}
T {Ron under a tenth of 1R at VCTL 1.9 V} 1310 1760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1890 0 0 {name=MSHORT W=24 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1860 2 0 {name=l91 lab=TOP}
C {lab_pin.sym} 1220 1920 2 0 {name=l92 lab=BOT}
C {lab_pin.sym} 1220 1890 2 0 {name=l193 lab=GND}
C {lab_pin.sym} 1180 1890 0 0 {name=l94 lab=SHORT}
T {mode switch; W 24 um holds INP at AC during the on ramp} 1310 1880 0 0 0.15 0.15 {}
