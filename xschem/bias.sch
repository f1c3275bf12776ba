v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================
bias.sch  beta-multiplier reference, start-up and bias_ok
============================================} -200 -520 0 0 0.4 0.4 {}
C {ipin.sym} -150 -400 0 0 {name=p1 lab=PD}
C {opin.sym} -150 -370 0 0 {name=p2 lab=VBP}
C {opin.sym} -150 -340 0 0 {name=p3 lab=VBN}
C {opin.sym} -150 -310 0 0 {name=p4 lab=BIAS_OK}
C {iopin.sym} -150 -280 0 0 {name=p5 lab=VCTL}
C {iopin.sym} -150 -250 0 0 {name=p6 lab=GND}
T {Core, K = 8, 5 uA a branch} -60 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -150 0 0 {name=Mmirror_a W=24 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -120 2 0 {name=l7 lab=gate_p}
C {lab_pin.sym} 20 -180 2 0 {name=l8 lab=VCTL}
C {lab_pin.sym} 20 -150 2 0 {name=l9 lab=VCTL}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=gate_p}
T {W 24 L 3: Vsg 1.25 V at 5 uA, ss 0 C, 1.9 V} 110 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -30 0 0 {name=Mmirror_b W=24 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 0 2 0 {name=l11 lab=gate_n}
C {lab_pin.sym} 20 -60 2 0 {name=l12 lab=VCTL}
C {lab_pin.sym} 20 -30 2 0 {name=l13 lab=VCTL}
C {lab_pin.sym} -20 -30 0 0 {name=l14 lab=gate_p}
T {matched to Mmirror_a} 110 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 90 0 0 {name=Mdiode_n W=12 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 60 2 0 {name=l15 lab=gate_n}
C {lab_pin.sym} 20 120 2 0 {name=l16 lab=GND}
C {lab_pin.sym} 20 90 2 0 {name=l17 lab=GND}
C {lab_pin.sym} -20 90 0 0 {name=l18 lab=gate_n}
T {W 12 L 3: moderate inversion, L for supply rejection} 110 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 210 0 0 {name=Mdegen_0 W=12 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 180 2 0 {name=l19 lab=gate_p}
C {lab_pin.sym} 20 240 2 0 {name=l20 lab=degen}
C {lab_pin.sym} 20 210 2 0 {name=l21 lab=GND}
C {lab_pin.sym} -20 210 0 0 {name=l22 lab=gate_n}
T {K = 8 copies of Mdiode_n} 110 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 330 0 0 {name=Mdegen_1 W=12 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 300 2 0 {name=l23 lab=gate_p}
C {lab_pin.sym} 20 360 2 0 {name=l24 lab=degen}
C {lab_pin.sym} 20 330 2 0 {name=l25 lab=GND}
C {lab_pin.sym} -20 330 0 0 {name=l26 lab=gate_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 450 0 0 {name=Mdegen_2 W=12 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 420 2 0 {name=l27 lab=gate_p}
C {lab_pin.sym} 20 480 2 0 {name=l28 lab=degen}
C {lab_pin.sym} 20 450 2 0 {name=l29 lab=GND}
C {lab_pin.sym} -20 450 0 0 {name=l30 lab=gate_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 570 0 0 {name=Mdegen_3 W=12 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 540 2 0 {name=l31 lab=gate_p}
C {lab_pin.sym} 20 600 2 0 {name=l32 lab=degen}
C {lab_pin.sym} 20 570 2 0 {name=l33 lab=GND}
C {lab_pin.sym} -20 570 0 0 {name=l34 lab=gate_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 690 0 0 {name=Mdegen_4 W=12 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 660 2 0 {name=l35 lab=gate_p}
C {lab_pin.sym} 20 720 2 0 {name=l36 lab=degen}
C {lab_pin.sym} 20 690 2 0 {name=l37 lab=GND}
C {lab_pin.sym} -20 690 0 0 {name=l38 lab=gate_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 810 0 0 {name=Mdegen_5 W=12 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 780 2 0 {name=l39 lab=gate_p}
C {lab_pin.sym} 20 840 2 0 {name=l40 lab=degen}
C {lab_pin.sym} 20 810 2 0 {name=l41 lab=GND}
C {lab_pin.sym} -20 810 0 0 {name=l42 lab=gate_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 930 0 0 {name=Mdegen_6 W=12 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 900 2 0 {name=l43 lab=gate_p}
C {lab_pin.sym} 20 960 2 0 {name=l44 lab=degen}
C {lab_pin.sym} 20 930 2 0 {name=l45 lab=GND}
C {lab_pin.sym} -20 930 0 0 {name=l46 lab=gate_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1050 0 0 {name=Mdegen_7 W=12 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1020 2 0 {name=l47 lab=gate_p}
C {lab_pin.sym} 20 1080 2 0 {name=l48 lab=degen}
C {lab_pin.sym} 20 1050 2 0 {name=l49 lab=GND}
C {lab_pin.sym} -20 1050 0 0 {name=l50 lab=gate_n}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1210 0 0 {name=Rcore_0
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1180 2 0 {name=l51 lab=degen}
C {lab_pin.sym} 0 1240 2 0 {name=l52 lab=degen_mid}
C {lab_pin.sym} -20 1210 0 0 {name=l53 lab=GND}
T {2 x 10.2 kOhm: 5 uA core at tt} 110 1200 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1330 0 0 {name=Rcore_1
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1300 2 0 {name=l54 lab=degen_mid}
C {lab_pin.sym} 0 1360 2 0 {name=l55 lab=GND}
C {lab_pin.sym} -20 1330 0 0 {name=l56 lab=GND}
T {Outputs, 10 uA a branch} 640 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -150 0 0 {name=Mcopy_n0 W=12 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -180 2 0 {name=l57 lab=VBP}
C {lab_pin.sym} 720 -120 2 0 {name=l58 lab=GND}
C {lab_pin.sym} 720 -150 2 0 {name=l59 lab=GND}
C {lab_pin.sym} 680 -150 0 0 {name=l60 lab=gate_n}
T {2 x Mdiode_n: 10 uA, saturated at Vds 0.38 V} 810 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -30 0 0 {name=Mcopy_n1 W=12 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -60 2 0 {name=l61 lab=VBP}
C {lab_pin.sym} 720 0 2 0 {name=l62 lab=GND}
C {lab_pin.sym} 720 -30 2 0 {name=l63 lab=GND}
C {lab_pin.sym} 680 -30 0 0 {name=l64 lab=gate_n}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 90 0 0 {name=Mout_p W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 120 2 0 {name=l65 lab=VBP}
C {lab_pin.sym} 720 60 2 0 {name=l66 lab=VCTL}
C {lab_pin.sym} 720 90 2 0 {name=l67 lab=VCTL}
C {lab_pin.sym} 680 90 0 0 {name=l68 lab=VBP}
T {unit source W 4 L 2: VBP} 810 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 210 0 0 {name=Mcopy_p0 W=24 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 240 2 0 {name=l69 lab=VBN}
C {lab_pin.sym} 720 180 2 0 {name=l70 lab=VCTL}
C {lab_pin.sym} 720 210 2 0 {name=l71 lab=VCTL}
C {lab_pin.sym} 680 210 0 0 {name=l72 lab=gate_p}
T {2 x Mmirror_a: 10 uA} 810 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 330 0 0 {name=Mcopy_p1 W=24 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 360 2 0 {name=l73 lab=VBN}
C {lab_pin.sym} 720 300 2 0 {name=l74 lab=VCTL}
C {lab_pin.sym} 720 330 2 0 {name=l75 lab=VCTL}
C {lab_pin.sym} 680 330 0 0 {name=l76 lab=gate_p}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 450 0 0 {name=Mout_n W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 420 2 0 {name=l77 lab=VBN}
C {lab_pin.sym} 720 480 2 0 {name=l78 lab=GND}
C {lab_pin.sym} 720 450 2 0 {name=l79 lab=GND}
C {lab_pin.sym} 680 450 0 0 {name=l80 lab=VBN}
T {unit sink W 2 L 2: VBN} 810 440 0 0 0.15 0.15 {}
T {Power-down} 1340 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -150 0 0 {name=Mpd_inv_p W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -120 2 0 {name=l81 lab=enable}
C {lab_pin.sym} 1420 -180 2 0 {name=l82 lab=VCTL}
C {lab_pin.sym} 1420 -150 2 0 {name=l83 lab=VCTL}
C {lab_pin.sym} 1380 -150 0 0 {name=l84 lab=PD}
T {PD inverter, drives two switch gates} 1510 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -30 0 0 {name=Mpd_inv_n W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -60 2 0 {name=l85 lab=enable}
C {lab_pin.sym} 1420 0 2 0 {name=l86 lab=GND}
C {lab_pin.sym} 1420 -30 2 0 {name=l87 lab=GND}
C {lab_pin.sym} 1380 -30 0 0 {name=l88 lab=PD}
T {minimum size} 1510 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 90 0 0 {name=Mpd_core_p W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 120 2 0 {name=l89 lab=gate_p}
C {lab_pin.sym} 1420 60 2 0 {name=l90 lab=VCTL}
C {lab_pin.sym} 1420 90 2 0 {name=l91 lab=VCTL}
C {lab_pin.sym} 1380 90 0 0 {name=l92 lab=enable}
T {core PMOS gates to VCTL, leakage only} 1510 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 210 0 0 {name=Mpd_vbp W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 240 2 0 {name=l93 lab=VBP}
C {lab_pin.sym} 1420 180 2 0 {name=l94 lab=VCTL}
C {lab_pin.sym} 1420 210 2 0 {name=l95 lab=VCTL}
C {lab_pin.sym} 1380 210 0 0 {name=l96 lab=enable}
T {VBP to VCTL} 1510 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 330 0 0 {name=Mpd_core_n W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 300 2 0 {name=l97 lab=gate_n}
C {lab_pin.sym} 1420 360 2 0 {name=l98 lab=GND}
C {lab_pin.sym} 1420 330 2 0 {name=l99 lab=GND}
C {lab_pin.sym} 1380 330 0 0 {name=l100 lab=PD}
T {core NMOS gates to GND} 1510 320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 450 0 0 {name=Mpd_vbn W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 420 2 0 {name=l101 lab=VBN}
C {lab_pin.sym} 1420 480 2 0 {name=l102 lab=GND}
C {lab_pin.sym} 1420 450 2 0 {name=l103 lab=GND}
C {lab_pin.sym} 1380 450 0 0 {name=l104 lab=PD}
T {VBN to GND} 1510 440 0 0 0.15 0.15 {}
T {Start-up} 2040 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -150 0 0 {name=Mstart_pullup W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -120 2 0 {name=l105 lab=startup_gate}
C {lab_pin.sym} 2120 -180 2 0 {name=l106 lab=VCTL}
C {lab_pin.sym} 2120 -150 2 0 {name=l107 lab=VCTL}
C {lab_pin.sym} 2080 -150 0 0 {name=l108 lab=PD}
T {W 0.42 L 20: 0.84 uA at 2.6 V, 1.3 uA at 3.1 V ss 0 C, off in PD} 2210 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -30 0 0 {name=Mstart_clamp W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -60 2 0 {name=l109 lab=startup_gate}
C {lab_pin.sym} 2120 0 2 0 {name=l110 lab=GND}
C {lab_pin.sym} 2120 -30 2 0 {name=l111 lab=GND}
C {lab_pin.sym} 2080 -30 0 0 {name=l112 lab=startup_gate}
T {holds the start gate near Vth} 2210 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 90 0 0 {name=Mstart W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 60 2 0 {name=l113 lab=gate_p}
C {lab_pin.sym} 2120 120 2 0 {name=l114 lab=GND}
C {lab_pin.sym} 2120 90 2 0 {name=l115 lab=GND}
C {lab_pin.sym} 2080 90 0 0 {name=l116 lab=startup_gate}
T {W 8 L 1: mirrors about 38 x the pull-up current} 2210 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 210 0 0 {name=Mstart_sense W=6 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 180 2 0 {name=l117 lab=startup_gate}
C {lab_pin.sym} 2120 240 2 0 {name=l118 lab=GND}
C {lab_pin.sym} 2120 210 2 0 {name=l119 lab=GND}
C {lab_pin.sym} 2080 210 0 0 {name=l120 lab=gate_n}
T {half of Mdiode_n: 2.1 uA, outruns the pull-up up to 3.4 V} 2210 200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 330 0 0 {name=Mstart_clear W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 300 2 0 {name=l121 lab=startup_gate}
C {lab_pin.sym} 2120 360 2 0 {name=l122 lab=GND}
C {lab_pin.sym} 2120 330 2 0 {name=l123 lab=GND}
C {lab_pin.sym} 2080 330 0 0 {name=l124 lab=PD}
T {start gate low in PD} 2210 320 0 0 0.15 0.15 {}
T {Half-current detector} 2740 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -150 0 0 {name=Mdetect_p W=1 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 -120 2 0 {name=l125 lab=detect}
C {lab_pin.sym} 2820 -180 2 0 {name=l126 lab=VCTL}
C {lab_pin.sym} 2820 -150 2 0 {name=l127 lab=VCTL}
C {lab_pin.sym} 2780 -150 0 0 {name=l128 lab=VBP}
T {quarter unit source: 2.5 uA} 2910 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -30 0 0 {name=Mdetect_n0 W=3 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 -60 2 0 {name=l129 lab=detect}
C {lab_pin.sym} 2820 0 2 0 {name=l130 lab=detect_degen}
C {lab_pin.sym} 2820 -30 2 0 {name=l131 lab=GND}
C {lab_pin.sym} 2780 -30 0 0 {name=l132 lab=gate_n}
T {replica of the core pair at quarter width} 2910 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 90 0 0 {name=Mdetect_n1 W=3 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 60 2 0 {name=l133 lab=detect}
C {lab_pin.sym} 2820 120 2 0 {name=l134 lab=detect_degen}
C {lab_pin.sym} 2820 90 2 0 {name=l135 lab=GND}
C {lab_pin.sym} 2780 90 0 0 {name=l136 lab=gate_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 210 0 0 {name=Mdetect_n2 W=3 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 180 2 0 {name=l137 lab=detect}
C {lab_pin.sym} 2820 240 2 0 {name=l138 lab=detect_degen}
C {lab_pin.sym} 2820 210 2 0 {name=l139 lab=GND}
C {lab_pin.sym} 2780 210 0 0 {name=l140 lab=gate_n}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 330 0 0 {name=Mdetect_n3 W=3 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 300 2 0 {name=l141 lab=detect}
C {lab_pin.sym} 2820 360 2 0 {name=l142 lab=detect_degen}
C {lab_pin.sym} 2820 330 2 0 {name=l143 lab=GND}
C {lab_pin.sym} 2780 330 0 0 {name=l144 lab=gate_n}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 470 0 0 {name=Rdetect_0
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 440 2 0 {name=l145 lab=detect_degen}
C {lab_pin.sym} 2800 500 2 0 {name=l146 lab=detect_r1}
C {lab_pin.sym} 2780 470 0 0 {name=l147 lab=GND}
T {8 x 10.2 kOhm: sets the trip current} 2910 460 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 590 0 0 {name=Rdetect_1
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 560 2 0 {name=l148 lab=detect_r1}
C {lab_pin.sym} 2800 620 2 0 {name=l149 lab=detect_r2}
C {lab_pin.sym} 2780 590 0 0 {name=l150 lab=GND}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 710 0 0 {name=Rdetect_2
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 680 2 0 {name=l151 lab=detect_r2}
C {lab_pin.sym} 2800 740 2 0 {name=l152 lab=detect_r3}
C {lab_pin.sym} 2780 710 0 0 {name=l153 lab=GND}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 830 0 0 {name=Rdetect_3
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 800 2 0 {name=l154 lab=detect_r3}
C {lab_pin.sym} 2800 860 2 0 {name=l155 lab=detect_r4}
C {lab_pin.sym} 2780 830 0 0 {name=l156 lab=GND}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 950 0 0 {name=Rdetect_4
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 920 2 0 {name=l157 lab=detect_r4}
C {lab_pin.sym} 2800 980 2 0 {name=l158 lab=detect_r5}
C {lab_pin.sym} 2780 950 0 0 {name=l159 lab=GND}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 1070 0 0 {name=Rdetect_5
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 1040 2 0 {name=l160 lab=detect_r5}
C {lab_pin.sym} 2800 1100 2 0 {name=l161 lab=detect_r6}
C {lab_pin.sym} 2780 1070 0 0 {name=l162 lab=GND}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 1190 0 0 {name=Rdetect_6
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 1160 2 0 {name=l163 lab=detect_r6}
C {lab_pin.sym} 2800 1220 2 0 {name=l164 lab=detect_r7}
C {lab_pin.sym} 2780 1190 0 0 {name=l165 lab=GND}
C {sky130_fd_pr/res_high_po_0p69.sym} 2800 1310 0 0 {name=Rdetect_7
L=20
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2800 1280 2 0 {name=l166 lab=detect_r7}
C {lab_pin.sym} 2800 1340 2 0 {name=l167 lab=GND}
C {lab_pin.sym} 2780 1310 0 0 {name=l168 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 1470 0 0 {name=Mdetect_hold W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 1440 2 0 {name=l169 lab=detect}
C {lab_pin.sym} 2820 1500 2 0 {name=l170 lab=GND}
C {lab_pin.sym} 2820 1470 2 0 {name=l171 lab=GND}
C {lab_pin.sym} 2780 1470 0 0 {name=l172 lab=startup_gate}
T {low while the start-up runs} 2910 1460 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 1590 0 0 {name=Mdetect_clear W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 1560 2 0 {name=l173 lab=detect}
C {lab_pin.sym} 2820 1620 2 0 {name=l174 lab=GND}
C {lab_pin.sym} 2820 1590 2 0 {name=l175 lab=GND}
C {lab_pin.sym} 2780 1590 0 0 {name=l176 lab=PD}
T {low in PD} 2910 1580 0 0 0.15 0.15 {}
T {BIAS_OK buffer} 3440 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 -150 0 0 {name=Mok_inv1_p W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3520 -120 2 0 {name=l177 lab=detect_inv}
C {lab_pin.sym} 3520 -180 2 0 {name=l178 lab=VCTL}
C {lab_pin.sym} 3520 -150 2 0 {name=l179 lab=VCTL}
C {lab_pin.sym} 3480 -150 0 0 {name=l180 lab=detect}
T {small load on the detector node} 3610 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 -30 0 0 {name=Mok_inv1_n W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3520 -60 2 0 {name=l181 lab=detect_inv}
C {lab_pin.sym} 3520 0 2 0 {name=l182 lab=GND}
C {lab_pin.sym} 3520 -30 2 0 {name=l183 lab=GND}
C {lab_pin.sym} 3480 -30 0 0 {name=l184 lab=detect}
T {minimum size} 3610 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3500 90 0 0 {name=Mok_inv2_p W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3520 120 2 0 {name=l185 lab=BIAS_OK}
C {lab_pin.sym} 3520 60 2 0 {name=l186 lab=VCTL}
C {lab_pin.sym} 3520 90 2 0 {name=l187 lab=VCTL}
C {lab_pin.sym} 3480 90 0 0 {name=l188 lab=detect_inv}
T {W 2: drives the enable wiring} 3610 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3500 210 0 0 {name=Mok_inv2_n W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3520 180 2 0 {name=l189 lab=BIAS_OK}
C {lab_pin.sym} 3520 240 2 0 {name=l190 lab=GND}
C {lab_pin.sym} 3520 210 2 0 {name=l191 lab=GND}
C {lab_pin.sym} 3480 210 0 0 {name=l192 lab=detect_inv}
T {half the PMOS width} 3610 200 0 0 0.15 0.15 {}
