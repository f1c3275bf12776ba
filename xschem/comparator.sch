v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
comparator.sch  common-gate push-pull comparator
============================================================} -40 -420 0 0 0.4 0.4 {}
T {Y compares the mirrored AC branch current (x2) with a 20 uA sink.
MN2 gate coupling at 0.19 V/ns exceeds the 10 uA bias, so CN, MPK and MPG
return an equal current into G. Without them the on offset collapses on the ramp.
G carries no capacitor: it must settle within 2 ns after the on ladder is shorted.} -40 -360 0 0 0.30 0.30 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=INP}
C {ipin.sym} 120 -240 0 0 {name=p2 lab=INN}
C {ipin.sym} 180 -240 0 0 {name=p8 lab=AC}
C {opin.sym} 240 -240 0 0 {name=p3 lab=OUT}
C {ipin.sym} 360 -240 0 0 {name=p4 lab=VBP}
C {ipin.sym} 480 -240 0 0 {name=p5 lab=PD}
C {iopin.sym} 600 -240 0 0 {name=p6 lab=VCTL}
C {iopin.sym} 720 -240 0 0 {name=p7 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 0 0 0 {name=MP1 W=8 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 30 2 0 {name=l1 lab=G}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 120 -30 2 0 {name=l3 lab=VCTL}
C {lab_pin.sym} 120 0 2 0 {name=l4 lab=VCTL}
T {unit source, 10 uA reference branch} 150 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 0 0 0 {name=MN1 W=34 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 -30 2 0 {name=l5 lab=G}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=G}
C {lab_pin.sym} 540 30 2 0 {name=l7 lab=INN}
C {lab_pin.sym} 540 0 2 0 {name=l8 lab=INN}
T {34 um2: 2 mV pair sigma, body at source} 570 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 0 0 0 {name=MN2 W=34 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 960 -30 2 0 {name=l9 lab=VP}
C {lab_pin.sym} 920 0 0 0 {name=l10 lab=G}
C {lab_pin.sym} 960 30 2 0 {name=l11 lab=INP}
C {lab_pin.sym} 960 0 2 0 {name=l12 lab=INP}
T {twin of MN1, 10 uA at balance} 990 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 0 0 0 {name=CN model=cap_mim_m3_1 W=7.4 L=7.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1780 -30 2 0 {name=l15 lab=K}
C {lab_pin.sym} 1780 30 2 0 {name=l17 lab=AC}
T {120 fF from AC, below the off ladder, so the neutralising
current never crosses it. A linear capacitor follows MN2's
gate coupling through inversion near the trip, where a
dummy device biased from K was in depletion.} 1830 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=MPK W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 30 2 0 {name=l19 lab=K}
C {lab_pin.sym} 2180 0 0 0 {name=l20 lab=K}
C {lab_pin.sym} 2220 -30 2 0 {name=l21 lab=VCTL}
C {lab_pin.sym} 2220 0 2 0 {name=l22 lab=VCTL}
T {carries 10 uA plus the current of CN} 2250 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 240 0 0 {name=MPG W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 270 2 0 {name=l23 lab=G}
C {lab_pin.sym} 80 240 0 0 {name=l24 lab=K}
C {lab_pin.sym} 120 210 2 0 {name=l25 lab=VCTL}
C {lab_pin.sym} 120 240 2 0 {name=l26 lab=VCTL}
T {returns the coupling current into G} 150 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 240 0 0 {name=MNK W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 210 2 0 {name=l27 lab=K}
C {lab_pin.sym} 500 240 0 0 {name=l28 lab=NB}
C {lab_pin.sym} 540 270 2 0 {name=l29 lab=GND}
C {lab_pin.sym} 540 240 2 0 {name=l30 lab=GND}
T {standing 10 uA in the neutralizer} 570 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 240 0 0 {name=MNG W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 960 210 2 0 {name=l31 lab=G}
C {lab_pin.sym} 920 240 0 0 {name=l32 lab=NB}
C {lab_pin.sym} 960 270 2 0 {name=l33 lab=GND}
C {lab_pin.sym} 960 240 2 0 {name=l34 lab=GND}
T {removes the standing 10 uA from G} 990 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 240 0 0 {name=MPD W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 270 2 0 {name=l35 lab=VP}
C {lab_pin.sym} 1340 240 0 0 {name=l36 lab=VP}
C {lab_pin.sym} 1380 210 2 0 {name=l37 lab=VCTL}
C {lab_pin.sym} 1380 240 2 0 {name=l38 lab=VCTL}
T {short L: fast low-swing mirror node} 1410 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 240 0 0 {name=MPM1 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 270 2 0 {name=l39 lab=Y}
C {lab_pin.sym} 1760 240 0 0 {name=l40 lab=VP}
C {lab_pin.sym} 1800 210 2 0 {name=l41 lab=VCTL}
C {lab_pin.sym} 1800 240 2 0 {name=l42 lab=VCTL}
T {pull-up, mirror of AC branch} 1830 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 240 0 0 {name=MPM2 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 270 2 0 {name=l43 lab=Y}
C {lab_pin.sym} 2180 240 0 0 {name=l44 lab=VP}
C {lab_pin.sym} 2220 210 2 0 {name=l45 lab=VCTL}
C {lab_pin.sym} 2220 240 2 0 {name=l46 lab=VCTL}
T {second copy: gain 2 into Y} 2250 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 480 0 0 {name=MPB W=8 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 510 2 0 {name=l47 lab=NB}
C {lab_pin.sym} 80 480 0 0 {name=l48 lab=VBP}
C {lab_pin.sym} 120 450 2 0 {name=l49 lab=VCTL}
C {lab_pin.sym} 120 480 2 0 {name=l50 lab=VCTL}
T {unit source for the sink bias} 150 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 480 0 0 {name=MNB W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 450 2 0 {name=l51 lab=NB}
C {lab_pin.sym} 500 480 0 0 {name=l52 lab=NB}
C {lab_pin.sym} 540 510 2 0 {name=l53 lab=GND}
C {lab_pin.sym} 540 480 2 0 {name=l54 lab=GND}
T {sink reference, 10 uA} 570 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 480 0 0 {name=MNS1 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 960 450 2 0 {name=l55 lab=Y}
C {lab_pin.sym} 920 480 0 0 {name=l56 lab=NB}
C {lab_pin.sym} 960 510 2 0 {name=l57 lab=GND}
C {lab_pin.sym} 960 480 2 0 {name=l58 lab=GND}
T {sink, 10 uA} 990 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 480 0 0 {name=MNS2 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 450 2 0 {name=l59 lab=Y}
C {lab_pin.sym} 1340 480 0 0 {name=l60 lab=NB}
C {lab_pin.sym} 1380 510 2 0 {name=l61 lab=GND}
C {lab_pin.sym} 1380 480 2 0 {name=l62 lab=GND}
T {sink, 20 uA with MNS1} 1410 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 480 0 0 {name=MNPD W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 450 2 0 {name=l63 lab=Y}
C {lab_pin.sym} 1760 480 0 0 {name=l64 lab=PD}
C {lab_pin.sym} 1800 510 2 0 {name=l65 lab=GND}
C {lab_pin.sym} 1800 480 2 0 {name=l66 lab=GND}
T {power-down: Y low, OUT low} 1830 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 480 0 0 {name=MPPI W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 510 2 0 {name=l67 lab=PDB}
C {lab_pin.sym} 2180 480 0 0 {name=l68 lab=PD}
C {lab_pin.sym} 2220 450 2 0 {name=l69 lab=VCTL}
C {lab_pin.sym} 2220 480 2 0 {name=l70 lab=VCTL}
T {power-down inverter} 2250 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 720 0 0 {name=MNPI W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 690 2 0 {name=l71 lab=PDB}
C {lab_pin.sym} 80 720 0 0 {name=l72 lab=PD}
C {lab_pin.sym} 120 750 2 0 {name=l73 lab=GND}
C {lab_pin.sym} 120 720 2 0 {name=l74 lab=GND}
T {power-down inverter} 150 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 720 0 0 {name=MPPK W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 750 2 0 {name=l75 lab=K}
C {lab_pin.sym} 500 720 0 0 {name=l76 lab=PDB}
C {lab_pin.sym} 540 690 2 0 {name=l77 lab=VCTL}
C {lab_pin.sym} 540 720 2 0 {name=l78 lab=VCTL}
T {power-down: neutralizer mirror off} 570 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 720 0 0 {name=MPPV W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 960 750 2 0 {name=l79 lab=VP}
C {lab_pin.sym} 920 720 0 0 {name=l80 lab=PDB}
C {lab_pin.sym} 960 690 2 0 {name=l81 lab=VCTL}
C {lab_pin.sym} 960 720 2 0 {name=l82 lab=VCTL}
T {power-down: output mirror off} 990 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 720 0 0 {name=MNPB W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 690 2 0 {name=l83 lab=NB}
C {lab_pin.sym} 1340 720 0 0 {name=l84 lab=PD}
C {lab_pin.sym} 1380 750 2 0 {name=l85 lab=GND}
C {lab_pin.sym} 1380 720 2 0 {name=l86 lab=GND}
T {power-down: sinks off} 1410 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1780 720 0 0 {name=MNPG W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 690 2 0 {name=l87 lab=G}
C {lab_pin.sym} 1760 720 0 0 {name=l88 lab=PD}
C {lab_pin.sym} 1800 750 2 0 {name=l89 lab=GND}
C {lab_pin.sym} 1800 720 2 0 {name=l90 lab=GND}
T {power-down: input pair off} 1830 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 720 0 0 {name=MPI W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 750 2 0 {name=l91 lab=Z}
C {lab_pin.sym} 2180 720 0 0 {name=l92 lab=Y}
C {lab_pin.sym} 2220 690 2 0 {name=l93 lab=VCTL}
C {lab_pin.sym} 2220 720 2 0 {name=l94 lab=VCTL}
T {threshold near VCTL/2} 2250 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 960 0 0 {name=MNI W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 930 2 0 {name=l95 lab=Z}
C {lab_pin.sym} 80 960 0 0 {name=l96 lab=Y}
C {lab_pin.sym} 120 990 2 0 {name=l97 lab=GND}
C {lab_pin.sym} 120 960 2 0 {name=l98 lab=GND}
T {small: light load on Y} 150 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 960 0 0 {name=MPO W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 990 2 0 {name=l99 lab=OUT}
C {lab_pin.sym} 500 960 0 0 {name=l100 lab=Z}
C {lab_pin.sym} 540 930 2 0 {name=l101 lab=VCTL}
C {lab_pin.sym} 540 960 2 0 {name=l102 lab=VCTL}
T {drives NAND3 input and wire} 570 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 960 0 0 {name=MNO W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 960 930 2 0 {name=l103 lab=OUT}
C {lab_pin.sym} 920 960 0 0 {name=l104 lab=Z}
C {lab_pin.sym} 960 990 2 0 {name=l105 lab=GND}
C {lab_pin.sym} 960 960 2 0 {name=l106 lab=GND}
T {drives NAND3 input and wire} 990 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 960 0 0 {name=MPR1 W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 930 2 0 {name=lMPR1d lab=VCTL}
C {lab_pin.sym} 1340 960 0 0 {name=lMPR1g lab=RA}
C {lab_pin.sym} 1380 990 2 0 {name=lMPR1s lab=RA}
C {lab_pin.sym} 1380 960 2 0 {name=lMPR1b lab=VCTL}
T {replica of MPK at a quarter current} 1410 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1780 960 0 0 {name=MPR2 W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1800 930 2 0 {name=lMPR2d lab=RA}
C {lab_pin.sym} 1760 960 0 0 {name=lMPR2g lab=RB}
C {lab_pin.sym} 1800 990 2 0 {name=lMPR2s lab=RB}
C {lab_pin.sym} 1800 960 2 0 {name=lMPR2b lab=VCTL}
T {one Vsg below: clamp reference} 1830 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 960 0 0 {name=MNR W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 930 2 0 {name=lMNRd lab=RB}
C {lab_pin.sym} 2180 960 0 0 {name=lMNRg lab=NB}
C {lab_pin.sym} 2220 990 2 0 {name=lMNRs lab=GND}
C {lab_pin.sym} 2220 960 2 0 {name=lMNRb lab=GND}
T {2.5 uA from the sink bias} 2250 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 1200 0 0 {name=MPKC W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 1170 2 0 {name=lMPKCd lab=K}
C {lab_pin.sym} 80 1200 0 0 {name=lMPKCg lab=RB}
C {lab_pin.sym} 120 1230 2 0 {name=lMPKCs lab=GND}
C {lab_pin.sym} 120 1200 2 0 {name=lMPKCb lab=VCTL}
T {clamps K 0.2 V above rest} 150 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1200 0 0 {name=MPPR W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 1170 2 0 {name=lMPPRd lab=VCTL}
C {lab_pin.sym} 500 1200 0 0 {name=lMPPRg lab=PDB}
C {lab_pin.sym} 540 1230 2 0 {name=lMPPRs lab=RB}
C {lab_pin.sym} 540 1200 2 0 {name=lMPPRb lab=VCTL}
T {power-down: clamp off} 570 1160 0 0 0.2 0.2 {}
T {K clamp. A fast AC rise pushes CN's charge into K and cuts MPK off; K then rose
to VCTL + 0.6 V and took 25 to 30 ns to return at the 10 uA of MNK, so MPG left G
starved through the high phase and the on offset sagged by half at ss 0 C. MPKC
sinks that charge once K is 0.2 V above rest.} 900 1160 0 0 0.3 0.3 {}
