v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {====================================================
sample_delay.sch  ramp-driven replica of the sign detector
====================================================} 0 -420 0 0 0.3 0.3 {}
C {ipin.sym} 20 -330 0 0 {name=p1 lab=IN}
C {opin.sym} 160 -330 0 0 {name=p2 lab=OUT}
C {ipin.sym} 300 -330 0 0 {name=p3 lab=VBP}
C {ipin.sym} 440 -330 0 0 {name=p4 lab=PD}
C {ipin.sym} 860 -330 0 0 {name=p7 lab=EN}
C {iopin.sym} 580 -330 0 0 {name=p5 lab=VCTL}
C {iopin.sym} 720 -330 0 0 {name=p6 lab=GND}
T {The ramp current is steered, never switched off, so RAMP starts without a step. MNK returns the charge that MNRST and MPRST put on RAMP when the gate rises.} 0 -280 0 0 0.25 0.25 {}
T {ramp source and steering} 0 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -100 0 0 {name=MPR W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -70 2 0 {name=l1 lab=STEER}
C {lab_pin.sym} 120 -130 2 0 {name=l2 lab=VS}
C {lab_pin.sym} 120 -100 2 0 {name=l3 lab=VCTL}
C {lab_pin.sym} 80 -100 0 0 {name=l4 lab=VBP}
T {W 4 u L 2 u: unit source, 10 uA, about 0.3 V/ns on RAMP} 170 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 100 0 0 {name=MPA W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 70 2 0 {name=l5 lab=STEER}
C {lab_pin.sym} 120 130 2 0 {name=l6 lab=RAMP}
C {lab_pin.sym} 120 100 2 0 {name=l7 lab=VCTL}
C {lab_pin.sym} 80 100 0 0 {name=l8 lab=RESET}
T {W 2 u: current into RAMP while the gate is high} 170 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 300 0 0 {name=MPB W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 270 2 0 {name=l9 lab=STEER}
C {lab_pin.sym} 120 330 2 0 {name=l10 lab=BIASD}
C {lab_pin.sym} 120 300 2 0 {name=l11 lab=VCTL}
C {lab_pin.sym} 80 300 0 0 {name=l12 lab=IN}
T {W 2 u: current into the diodes while the gate is low} 170 290 0 0 0.2 0.2 {}
T {reset reference and hold} 700 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -100 0 0 {name=MND1 W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -130 2 0 {name=l13 lab=BIASD}
C {lab_pin.sym} 820 -70 2 0 {name=l14 lab=GND}
C {lab_pin.sym} 820 -100 2 0 {name=l15 lab=GND}
C {lab_pin.sym} 780 -100 0 0 {name=l16 lab=BIASD}
T {MND1 to MND4, W 8 u L 1 u: twins of the detector input, 2.5 uA each, so MNR idles at a quarter of its trip current} 870 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MND2 W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 2 0 {name=l17 lab=BIASD}
C {lab_pin.sym} 820 30 2 0 {name=l18 lab=GND}
C {lab_pin.sym} 820 0 2 0 {name=l19 lab=GND}
C {lab_pin.sym} 780 0 0 0 {name=l20 lab=BIASD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=MND3 W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 70 2 0 {name=l21 lab=BIASD}
C {lab_pin.sym} 820 130 2 0 {name=l22 lab=GND}
C {lab_pin.sym} 820 100 2 0 {name=l23 lab=GND}
C {lab_pin.sym} 780 100 0 0 {name=l24 lab=BIASD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=MND4 W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 170 2 0 {name=l25 lab=BIASD}
C {lab_pin.sym} 820 230 2 0 {name=l26 lab=GND}
C {lab_pin.sym} 820 200 2 0 {name=l27 lab=GND}
C {lab_pin.sym} 780 200 0 0 {name=l28 lab=BIASD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 350 0 0 {name=MNRST W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 320 2 0 {name=l29 lab=RAMP}
C {lab_pin.sym} 820 380 2 0 {name=l30 lab=BIASD}
C {lab_pin.sym} 820 350 2 0 {name=l31 lab=GND}
C {lab_pin.sym} 780 350 0 0 {name=l32 lab=RESET}
T {W 4 u: holds RAMP at BIASD, no DC current; wide for a fast reset at the falling edge} 870 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 500 0 0 {name=MPRST W=6 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 470 2 0 {name=l33 lab=RAMP}
C {lab_pin.sym} 820 530 2 0 {name=l34 lab=BIASD}
C {lab_pin.sym} 820 500 2 0 {name=l35 lab=VCTL}
C {lab_pin.sym} 780 500 0 0 {name=l36 lab=IN}
T {W 6 u: pulls RAMP down as the gate falls, off at BIASD} 870 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 650 0 0 {name=RHOLD L=97 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 620 2 0 {name=l37 lab=RAMP}
C {lab_pin.sym} 800 680 2 0 {name=l38 lab=BIASD}
C {lab_pin.sym} 780 650 0 0 {name=l39 lab=GND}
T {100 k: ends the reset where neither switch conducts (VCTL 1.9 V at ss), under 1 uA at the trip} 870 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 800 0 0 {name=MNK W=5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 770 2 0 {name=l40 lab=RAMP}
C {lab_pin.sym} 820 830 2 0 {name=l41 lab=RAMP}
C {lab_pin.sym} 820 800 2 0 {name=l42 lab=GND}
C {lab_pin.sym} 780 800 0 0 {name=l43 lab=IN}
T {W 5 u: dummy, returns the reset switches' charge and centres the rising skew} 870 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 950 0 0 {name=MNPD W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 920 2 0 {name=l44 lab=BIASD}
C {lab_pin.sym} 820 980 2 0 {name=l45 lab=GND}
C {lab_pin.sym} 820 950 2 0 {name=l46 lab=GND}
C {lab_pin.sym} 780 950 0 0 {name=l47 lab=OFF}
T {W 1 u: clamps BIASD, and RAMP through MNRST, in power-down and while disabled} 870 940 0 0 0.2 0.2 {}
T {reset inverter} 0 500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 600 0 0 {name=MPI W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 570 2 0 {name=l48 lab=VCTL}
C {lab_pin.sym} 120 630 2 0 {name=l49 lab=RESET}
C {lab_pin.sym} 120 600 2 0 {name=l50 lab=VCTL}
C {lab_pin.sym} 80 600 0 0 {name=l51 lab=IN}
T {W 4 u: RESET rises with the falling gate} 170 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 800 0 0 {name=MNI W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 770 2 0 {name=l52 lab=RESET}
C {lab_pin.sym} 120 830 2 0 {name=l53 lab=GND}
C {lab_pin.sym} 120 800 2 0 {name=l54 lab=GND}
C {lab_pin.sym} 80 800 0 0 {name=l55 lab=IN}
T {W 4 u: releases RAMP soon after the gate threshold} 170 790 0 0 0.2 0.2 {}
T {replica input stage, as in the sign detector} 1500 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -100 0 0 {name=MNR W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -130 2 0 {name=l56 lab=SENSE}
C {lab_pin.sym} 1620 -70 2 0 {name=l57 lab=GND}
C {lab_pin.sym} 1620 -100 2 0 {name=l58 lab=GND}
C {lab_pin.sym} 1580 -100 0 0 {name=l59 lab=RAMP}
T {W 8 u L 1 u: twin of the detector input, gate on the ramp} 1670 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 100 0 0 {name=MPL W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 70 2 0 {name=l60 lab=VS}
C {lab_pin.sym} 1620 130 2 0 {name=l61 lab=SENSE}
C {lab_pin.sym} 1620 100 2 0 {name=l62 lab=VCTL}
C {lab_pin.sym} 1580 100 0 0 {name=l63 lab=VBP}
T {W 4 u L 2 u: unit load, as in the detector} 1670 90 0 0 0.2 0.2 {}
T {output NOR, low in power-down and while disabled, sized as in the detector} 2300 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -100 0 0 {name=MPO1 W=8 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -70 2 0 {name=l64 lab=NORMID}
C {lab_pin.sym} 2420 -130 2 0 {name=l65 lab=VCTL}
C {lab_pin.sym} 2420 -100 2 0 {name=l66 lab=VCTL}
C {lab_pin.sym} 2380 -100 0 0 {name=l67 lab=OFF}
T {W 8 u} 2470 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 100 0 0 {name=MPO2 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 130 2 0 {name=l68 lab=OUT}
C {lab_pin.sym} 2420 70 2 0 {name=l69 lab=NORMID}
C {lab_pin.sym} 2420 100 2 0 {name=l70 lab=VCTL}
C {lab_pin.sym} 2380 100 0 0 {name=l71 lab=SENSE}
T {W 4 u} 2470 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 300 0 0 {name=MNO1 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 270 2 0 {name=l72 lab=OUT}
C {lab_pin.sym} 2420 330 2 0 {name=l73 lab=GND}
C {lab_pin.sym} 2420 300 2 0 {name=l74 lab=GND}
C {lab_pin.sym} 2380 300 0 0 {name=l75 lab=SENSE}
T {W 0.5 u} 2470 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 500 0 0 {name=MNO2 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 470 2 0 {name=l76 lab=OUT}
C {lab_pin.sym} 2420 530 2 0 {name=l77 lab=GND}
C {lab_pin.sym} 2420 500 2 0 {name=l78 lab=GND}
C {lab_pin.sym} 2380 500 0 0 {name=l79 lab=OFF}
T {W 0.5 u} 2470 490 0 0 0.2 0.2 {}
T {enable, EN high; with EN low or PD high the unit sources lose their supply and OUT is held low} 3100 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 -100 0 0 {name=MPE W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 -130 2 0 {name=l237 lab=VCTL}
C {lab_pin.sym} 3220 -70 2 0 {name=l238 lab=VS}
C {lab_pin.sym} 3220 -100 2 0 {name=l239 lab=VCTL}
C {lab_pin.sym} 3180 -100 0 0 {name=l240 lab=OFF}
T {W 4 u: supply switch of the unit sources, as in the detector} 3270 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 500 0 0 {name=MPEI W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 470 2 0 {name=l241 lab=VCTL}
C {lab_pin.sym} 3220 530 2 0 {name=l242 lab=ENB}
C {lab_pin.sym} 3220 500 2 0 {name=l243 lab=VCTL}
C {lab_pin.sym} 3180 500 0 0 {name=l244 lab=EN}
T {W 1 u: enable inverter} 3270 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 700 0 0 {name=MNEI W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 670 2 0 {name=l245 lab=ENB}
C {lab_pin.sym} 3220 730 2 0 {name=l246 lab=GND}
C {lab_pin.sym} 3220 700 2 0 {name=l247 lab=GND}
C {lab_pin.sym} 3180 700 0 0 {name=l248 lab=EN}
T {W 1 u} 3270 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 900 0 0 {name=MPOA W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 870 2 0 {name=l249 lab=VCTL}
C {lab_pin.sym} 3220 930 2 0 {name=l250 lab=OFFMID}
C {lab_pin.sym} 3220 900 2 0 {name=l251 lab=VCTL}
C {lab_pin.sym} 3180 900 0 0 {name=l252 lab=PD}
T {W 2 u: NOR of PD and ENB} 3270 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 1100 0 0 {name=MPOB W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 1070 2 0 {name=l253 lab=OFFMID}
C {lab_pin.sym} 3220 1130 2 0 {name=l254 lab=OFFB}
C {lab_pin.sym} 3220 1100 2 0 {name=l255 lab=VCTL}
C {lab_pin.sym} 3180 1100 0 0 {name=l256 lab=ENB}
T {W 2 u} 3270 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 1300 0 0 {name=MNOA W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 1270 2 0 {name=l257 lab=OFFB}
C {lab_pin.sym} 3220 1330 2 0 {name=l258 lab=GND}
C {lab_pin.sym} 3220 1300 2 0 {name=l259 lab=GND}
C {lab_pin.sym} 3180 1300 0 0 {name=l260 lab=PD}
T {W 1 u} 3270 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 1500 0 0 {name=MNOB W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 1470 2 0 {name=l261 lab=OFFB}
C {lab_pin.sym} 3220 1530 2 0 {name=l262 lab=GND}
C {lab_pin.sym} 3220 1500 2 0 {name=l263 lab=GND}
C {lab_pin.sym} 3180 1500 0 0 {name=l264 lab=ENB}
T {W 1 u} 3270 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 1700 0 0 {name=MPOI W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 1670 2 0 {name=l265 lab=VCTL}
C {lab_pin.sym} 3220 1730 2 0 {name=l266 lab=OFF}
C {lab_pin.sym} 3220 1700 2 0 {name=l267 lab=VCTL}
C {lab_pin.sym} 3180 1700 0 0 {name=l268 lab=OFFB}
T {W 2 u: OFF, high in power-down or while disabled} 3270 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 1900 0 0 {name=MNOI W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 1870 2 0 {name=l269 lab=OFF}
C {lab_pin.sym} 3220 1930 2 0 {name=l270 lab=GND}
C {lab_pin.sym} 3220 1900 2 0 {name=l271 lab=GND}
C {lab_pin.sym} 3180 1900 0 0 {name=l272 lab=OFFB}
T {W 1 u} 3270 1890 0 0 0.2 0.2 {}
T {falling edge} 3600 -230 0 0 0.25 0.25 {}
T {MNXS and MNXM slow SENSE while the gate is low, so that the falling sample waits as long as the detector takes on a drain rising at 10 mV/ns.} 3600 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3700 -100 0 0 {name=MPX W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3720 -130 2 0 {name=l273 lab=VS}
C {lab_pin.sym} 3720 -70 2 0 {name=l274 lab=XS}
C {lab_pin.sym} 3720 -100 2 0 {name=l275 lab=VCTL}
C {lab_pin.sym} 3680 -100 0 0 {name=l276 lab=VBP}
T {W 0.42 u L 4 u: a few percent of a unit, trims the falling sample} 3770 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3700 100 0 0 {name=MPXS W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3720 70 2 0 {name=l277 lab=XS}
C {lab_pin.sym} 3720 130 2 0 {name=l278 lab=SENSE}
C {lab_pin.sym} 3720 100 2 0 {name=l279 lab=VCTL}
C {lab_pin.sym} 3680 100 0 0 {name=l280 lab=IN}
T {W 2 u: adds it to SENSE while the gate is low} 3770 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 300 0 0 {name=MNXS W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3720 270 2 0 {name=l281 lab=SENSE}
C {lab_pin.sym} 3720 330 2 0 {name=l282 lab=XN}
C {lab_pin.sym} 3720 300 2 0 {name=l283 lab=GND}
C {lab_pin.sym} 3680 300 0 0 {name=l284 lab=RESET}
T {W 1 u: switch, on while the gate is low} 3770 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 500 0 0 {name=MNXM W=1.6 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3720 470 2 0 {name=l285 lab=XN}
C {lab_pin.sym} 3720 530 2 0 {name=l286 lab=GND}
C {lab_pin.sym} 3720 500 2 0 {name=l287 lab=GND}
C {lab_pin.sym} 3680 500 0 0 {name=l288 lab=BIASD}
T {W 1.6 u L 1 u: sink of about a fifth of one diode twin (0.5 uA), off with BIASD clamped} 3770 490 0 0 0.2 0.2 {}
