v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
offset_sequencer.sch  offset sequence and lock from gate and AC
============================================================} -40 -520 0 0 0.4 0.4 {}
T {LOCKB falls with the gate and rises only after AC has risen past about VCTL/2, so a half fires once per low phase of AC.} -40 -420 0 0 0.3 0.3 {}
T {Every delay is res_high_po into MIM, except the guard, whose capacitor is a PMOS in accumulation because MIM and poly move together over the passive corners. The guard sense has a strong PMOS so that it trips near 0.6 VCTL, where the slow corner at 1.9 V lags least.} -40 -380 0 0 0.3 0.3 {}
C {ipin.sym} 0 -240 0 0 {name=p1 lab=GATE}
C {ipin.sym} 120 -240 0 0 {name=p2 lab=AC}
C {opin.sym} 240 -240 0 0 {name=p3 lab=SHORT_ON}
C {opin.sym} 360 -240 0 0 {name=p4 lab=SHORT_OFF}
C {opin.sym} 480 -240 0 0 {name=p5 lab=LOCKB}
C {iopin.sym} 600 -240 0 0 {name=p6 lab=VCTL}
C {iopin.sym} 720 -240 0 0 {name=p7 lab=GND}
T {Gate input, guard and timer} -40 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 0 0 0 {name=MPGATE W=12 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 -30 2 0 {name=l1 lab=VCTL}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 120 30 2 0 {name=l3 lab=GATE_B}
C {lab_pin.sym} 120 0 2 0 {name=l4 lab=VCTL}
T {W 12 u: trips high on the falling gate, so the
lock falls before an expiring guard frees SHORT_ON} 150 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 0 0 0 {name=MNGATE W=1.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 560 -30 2 0 {name=l5 lab=GATE_B}
C {lab_pin.sym} 520 0 0 0 {name=l6 lab=GATE}
C {lab_pin.sym} 560 30 2 0 {name=l7 lab=GND}
C {lab_pin.sym} 560 0 2 0 {name=l8 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 0 0 0 {name=MPGUARDDRIVE W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 -30 2 0 {name=l9 lab=VCTL}
C {lab_pin.sym} 960 0 0 0 {name=l10 lab=GATE}
C {lab_pin.sym} 1000 30 2 0 {name=l11 lab=GUARD_DRIVE}
C {lab_pin.sym} 1000 0 2 0 {name=l12 lab=VCTL}
T {own driver: GATE_B carries the lock} 1030 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1420 0 0 0 {name=MNGUARDDRIVE W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1440 -30 2 0 {name=l13 lab=GUARD_DRIVE}
C {lab_pin.sym} 1400 0 0 0 {name=l14 lab=GATE}
C {lab_pin.sym} 1440 30 2 0 {name=l15 lab=GND}
C {lab_pin.sym} 1440 0 2 0 {name=l16 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1860 0 0 0 {name=MPGUARD W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1880 -30 2 0 {name=l17 lab=VCTL}
C {lab_pin.sym} 1840 0 0 0 {name=l18 lab=GUARD_DRIVE}
C {lab_pin.sym} 1880 30 2 0 {name=l19 lab=GUARD_HIGH}
C {lab_pin.sym} 1880 0 2 0 {name=l20 lab=VCTL}
T {W 2 u: Ron a few percent of RGUARD} 1910 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 0 0 0 {name=RGUARD L=36 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -30 2 0 {name=l21 lab=GUARD_HIGH}
C {lab_pin.sym} 2300 30 2 0 {name=l22 lab=GUARD}
C {lab_pin.sym} 2280 0 0 0 {name=l23 lab=GND}
T {37 k: t_on_guard with MPGUARDCAP} 2350 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 0 0 0 {name=MPGUARDCAP W=4 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2760 -30 2 0 {name=l24 lab=GND}
C {lab_pin.sym} 2720 0 0 0 {name=l25 lab=GUARD}
C {lab_pin.sym} 2760 30 2 0 {name=l289 lab=GND}
C {lab_pin.sym} 2760 0 2 0 {name=l290 lab=GND}
T {4/3 in accumulation: oxide C, flat over corners; sized to keep the guard at ss_cold} 2790 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3180 0 0 0 {name=MNGUARD W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3200 -30 2 0 {name=l26 lab=GUARD}
C {lab_pin.sym} 3160 0 0 0 {name=l27 lab=GUARD_DRIVE}
C {lab_pin.sym} 3200 30 2 0 {name=l28 lab=GND}
C {lab_pin.sym} 3200 0 2 0 {name=l29 lab=GND}
T {W 3 u: fast reset ends a short pulse} 3230 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3620 0 0 0 {name=RTIMER L=75 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3620 -30 2 0 {name=l30 lab=GATE_B}
C {lab_pin.sym} 3620 30 2 0 {name=l31 lab=TIMER}
C {lab_pin.sym} 3600 0 0 0 {name=l32 lab=GND}
T {77 k: 3 ns minimum lock} 3670 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4060 0 0 0 {name=CTIMER model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4060 -30 2 0 {name=l33 lab=TIMER}
C {lab_pin.sym} 4060 30 2 0 {name=l34 lab=GND}
T {27 fF MIM} 4110 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 0 0 0 {name=MNTIMER W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4520 -30 2 0 {name=l35 lab=TIMER}
C {lab_pin.sym} 4480 0 0 0 {name=l36 lab=GATE}
C {lab_pin.sym} 4520 30 2 0 {name=l37 lab=GND}
C {lab_pin.sym} 4520 0 2 0 {name=l38 lab=GND}
T {resets the timer as the gate rises} 4550 -40 0 0 0.2 0.2 {}
T {Release once AC is high and the timer has run} -40 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 260 0 0 {name=MPRELEASEAC W=1.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 230 2 0 {name=l39 lab=VCTL}
C {lab_pin.sym} 80 260 0 0 {name=l40 lab=AC}
C {lab_pin.sym} 120 290 2 0 {name=l41 lab=RELEASE_B}
C {lab_pin.sym} 120 260 2 0 {name=l42 lab=VCTL}
T {sets the AC threshold near VCTL/2} 150 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 260 0 0 {name=MPRELEASETIMER W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 560 230 2 0 {name=l43 lab=VCTL}
C {lab_pin.sym} 520 260 0 0 {name=l44 lab=TIMER}
C {lab_pin.sym} 560 290 2 0 {name=l45 lab=RELEASE_B}
C {lab_pin.sym} 560 260 2 0 {name=l46 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 260 0 0 {name=MPRELEASEREQUEST W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 230 2 0 {name=l47 lab=VCTL}
C {lab_pin.sym} 960 260 0 0 {name=l48 lab=LOCK_REQUEST}
C {lab_pin.sym} 1000 290 2 0 {name=l49 lab=RELEASE_B}
C {lab_pin.sym} 1000 260 2 0 {name=l50 lab=VCTL}
T {idle: no path through the AC gate} 1030 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1420 260 0 0 {name=MNRELEASEAC W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1440 230 2 0 {name=l51 lab=RELEASE_B}
C {lab_pin.sym} 1400 260 0 0 {name=l52 lab=AC}
C {lab_pin.sym} 1440 290 2 0 {name=l53 lab=RELEASE_AC}
C {lab_pin.sym} 1440 260 2 0 {name=l54 lab=GND}
T {thick oxide takes AC from -0.8 V} 1470 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1860 260 0 0 {name=MNRELEASETIMER W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1880 230 2 0 {name=l55 lab=RELEASE_AC}
C {lab_pin.sym} 1840 260 0 0 {name=l56 lab=TIMER}
C {lab_pin.sym} 1880 290 2 0 {name=l57 lab=RELEASE_TIMER}
C {lab_pin.sym} 1880 260 2 0 {name=l58 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 260 0 0 {name=MNRELEASEREQUEST W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2320 230 2 0 {name=l59 lab=RELEASE_TIMER}
C {lab_pin.sym} 2280 260 0 0 {name=l60 lab=LOCK_REQUEST}
C {lab_pin.sym} 2320 290 2 0 {name=l61 lab=GND}
C {lab_pin.sym} 2320 260 2 0 {name=l62 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 260 0 0 {name=MPRELEASESENSE W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2760 230 2 0 {name=l63 lab=VCTL}
C {lab_pin.sym} 2720 260 0 0 {name=l64 lab=RELEASE_B}
C {lab_pin.sym} 2760 290 2 0 {name=l65 lab=RELEASE}
C {lab_pin.sym} 2760 260 2 0 {name=l66 lab=VCTL}
T {light load: sharp edge from a slow AC} 2790 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3180 260 0 0 {name=MNRELEASESENSE W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3200 230 2 0 {name=l67 lab=RELEASE}
C {lab_pin.sym} 3160 260 0 0 {name=l68 lab=RELEASE_B}
C {lab_pin.sym} 3200 290 2 0 {name=l69 lab=GND}
C {lab_pin.sym} 3200 260 2 0 {name=l70 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3620 260 0 0 {name=MPRELEASEN W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3640 230 2 0 {name=l71 lab=VCTL}
C {lab_pin.sym} 3600 260 0 0 {name=l72 lab=RELEASE}
C {lab_pin.sym} 3640 290 2 0 {name=l73 lab=RELEASE_N}
C {lab_pin.sym} 3640 260 2 0 {name=l74 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4060 260 0 0 {name=MNRELEASEN W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4080 230 2 0 {name=l75 lab=RELEASE_N}
C {lab_pin.sym} 4040 260 0 0 {name=l76 lab=RELEASE}
C {lab_pin.sym} 4080 290 2 0 {name=l77 lab=GND}
C {lab_pin.sym} 4080 260 2 0 {name=l78 lab=GND}
T {Arm latch, set by the guard, cleared by the release} -40 410 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 520 0 0 {name=MPGUARDSENSE W=6 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 490 2 0 {name=l79 lab=VCTL}
C {lab_pin.sym} 80 520 0 0 {name=l80 lab=GUARD}
C {lab_pin.sym} 120 550 2 0 {name=l81 lab=GUARD_SENSE_B}
C {lab_pin.sym} 120 520 2 0 {name=l82 lab=VCTL}
T {Wp 6 u: trips near 0.6 VCTL, least spread} 150 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 520 0 0 {name=MNGUARDSENSE W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 560 490 2 0 {name=l83 lab=GUARD_SENSE_B}
C {lab_pin.sym} 520 520 0 0 {name=l84 lab=GUARD}
C {lab_pin.sym} 560 550 2 0 {name=l85 lab=GND}
C {lab_pin.sym} 560 520 2 0 {name=l86 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 520 0 0 {name=MPARMA W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 490 2 0 {name=l87 lab=VCTL}
C {lab_pin.sym} 960 520 0 0 {name=l88 lab=GUARD_SENSE_B}
C {lab_pin.sym} 1000 550 2 0 {name=l89 lab=ARM}
C {lab_pin.sym} 1000 520 2 0 {name=l90 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1420 520 0 0 {name=MPARMB W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1440 490 2 0 {name=l91 lab=VCTL}
C {lab_pin.sym} 1400 520 0 0 {name=l92 lab=ARM_B}
C {lab_pin.sym} 1440 550 2 0 {name=l93 lab=ARM}
C {lab_pin.sym} 1440 520 2 0 {name=l94 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1860 520 0 0 {name=MNARMA W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1880 490 2 0 {name=l95 lab=ARM}
C {lab_pin.sym} 1840 520 0 0 {name=l96 lab=GUARD_SENSE_B}
C {lab_pin.sym} 1880 550 2 0 {name=l97 lab=ARM_STACK}
C {lab_pin.sym} 1880 520 2 0 {name=l98 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 520 0 0 {name=MNARMB W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2320 490 2 0 {name=l99 lab=ARM_STACK}
C {lab_pin.sym} 2280 520 0 0 {name=l100 lab=ARM_B}
C {lab_pin.sym} 2320 550 2 0 {name=l101 lab=GND}
C {lab_pin.sym} 2320 520 2 0 {name=l102 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 520 0 0 {name=MPARMBA W=1.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2760 490 2 0 {name=l103 lab=VCTL}
C {lab_pin.sym} 2720 520 0 0 {name=l104 lab=RELEASE_N}
C {lab_pin.sym} 2760 550 2 0 {name=l105 lab=ARM_B}
C {lab_pin.sym} 2760 520 2 0 {name=l106 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3180 520 0 0 {name=MPARMBB W=1.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3200 490 2 0 {name=l107 lab=VCTL}
C {lab_pin.sym} 3160 520 0 0 {name=l108 lab=ARM}
C {lab_pin.sym} 3200 550 2 0 {name=l109 lab=ARM_B}
C {lab_pin.sym} 3200 520 2 0 {name=l110 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3620 520 0 0 {name=MNARMBA W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3640 490 2 0 {name=l111 lab=ARM_B}
C {lab_pin.sym} 3600 520 0 0 {name=l112 lab=RELEASE_N}
C {lab_pin.sym} 3640 550 2 0 {name=l113 lab=ARM_B_STACK}
C {lab_pin.sym} 3640 520 2 0 {name=l114 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4060 520 0 0 {name=MNARMBB W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4080 490 2 0 {name=l115 lab=ARM_B_STACK}
C {lab_pin.sym} 4040 520 0 0 {name=l116 lab=ARM}
C {lab_pin.sym} 4080 550 2 0 {name=l117 lab=GND}
C {lab_pin.sym} 4080 520 2 0 {name=l118 lab=GND}
T {Break delay} -40 670 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 780 0 0 {name=MPONDRIVE W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 750 2 0 {name=l119 lab=VCTL}
C {lab_pin.sym} 80 780 0 0 {name=l120 lab=ARM_B}
C {lab_pin.sym} 120 810 2 0 {name=l121 lab=ON_DELAY_DRIVE}
C {lab_pin.sym} 120 780 2 0 {name=l122 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 780 0 0 {name=MNONDRIVE W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 560 750 2 0 {name=l123 lab=ON_DELAY_DRIVE}
C {lab_pin.sym} 520 780 0 0 {name=l124 lab=ARM_B}
C {lab_pin.sym} 560 810 2 0 {name=l125 lab=GND}
C {lab_pin.sym} 560 780 2 0 {name=l126 lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 780 0 0 {name=RONDELAY L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 980 750 2 0 {name=l127 lab=ON_DELAY_DRIVE}
C {lab_pin.sym} 980 810 2 0 {name=l128 lab=ON_DELAY}
C {lab_pin.sym} 960 780 0 0 {name=l129 lab=GND}
T {9 k: break of 0.7 to 2 ns with the sense} 1030 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 780 0 0 {name=CONDELAY model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 750 2 0 {name=l130 lab=ON_DELAY}
C {lab_pin.sym} 1420 810 2 0 {name=l131 lab=GND}
T {14 fF MIM} 1470 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1860 780 0 0 {name=MPONSENSE W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1880 750 2 0 {name=l132 lab=VCTL}
C {lab_pin.sym} 1840 780 0 0 {name=l133 lab=ON_DELAY}
C {lab_pin.sym} 1880 810 2 0 {name=l134 lab=ON_SENSE}
C {lab_pin.sym} 1880 780 2 0 {name=l135 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 780 0 0 {name=MNONSENSE W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2320 750 2 0 {name=l136 lab=ON_SENSE}
C {lab_pin.sym} 2280 780 0 0 {name=l137 lab=ON_DELAY}
C {lab_pin.sym} 2320 810 2 0 {name=l138 lab=GND}
C {lab_pin.sym} 2320 780 2 0 {name=l139 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 780 0 0 {name=MPDELAYED W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2760 750 2 0 {name=l140 lab=VCTL}
C {lab_pin.sym} 2720 780 0 0 {name=l141 lab=ON_SENSE}
C {lab_pin.sym} 2760 810 2 0 {name=l142 lab=DELAYED}
C {lab_pin.sym} 2760 780 2 0 {name=l143 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3180 780 0 0 {name=MNDELAYED W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3200 750 2 0 {name=l144 lab=DELAYED}
C {lab_pin.sym} 3160 780 0 0 {name=l145 lab=ON_SENSE}
C {lab_pin.sym} 3200 810 2 0 {name=l146 lab=GND}
C {lab_pin.sym} 3200 780 2 0 {name=l147 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3620 780 0 0 {name=MPDELAYEDB W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3640 750 2 0 {name=l148 lab=VCTL}
C {lab_pin.sym} 3600 780 0 0 {name=l149 lab=DELAYED}
C {lab_pin.sym} 3640 810 2 0 {name=l150 lab=DELAYED_B}
C {lab_pin.sym} 3640 780 2 0 {name=l151 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4060 780 0 0 {name=MNDELAYEDB W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4080 750 2 0 {name=l152 lab=DELAYED_B}
C {lab_pin.sym} 4040 780 0 0 {name=l153 lab=DELAYED}
C {lab_pin.sym} 4080 810 2 0 {name=l154 lab=GND}
C {lab_pin.sym} 4080 780 2 0 {name=l155 lab=GND}
T {Outputs to the ladder mode switches} -40 930 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 1040 0 0 {name=MPSHORTONA W=6 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 1010 2 0 {name=l156 lab=VCTL}
C {lab_pin.sym} 80 1040 0 0 {name=l157 lab=GUARD_SENSE_B}
C {lab_pin.sym} 120 1070 2 0 {name=l158 lab=SHORT_ON}
C {lab_pin.sym} 120 1040 2 0 {name=l159 lab=VCTL}
T {W 6 u: 50 fF ladder gate in 0.3 ns} 150 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 1040 0 0 {name=MPSHORTONB W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 560 1010 2 0 {name=l160 lab=VCTL}
C {lab_pin.sym} 520 1040 0 0 {name=l161 lab=ARM_B}
C {lab_pin.sym} 560 1070 2 0 {name=l162 lab=SHORT_ON}
C {lab_pin.sym} 560 1040 2 0 {name=l163 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 1040 0 0 {name=MPSHORTONC W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 1010 2 0 {name=l164 lab=VCTL}
C {lab_pin.sym} 960 1040 0 0 {name=l165 lab=DELAYED_B}
C {lab_pin.sym} 1000 1070 2 0 {name=l166 lab=SHORT_ON}
C {lab_pin.sym} 1000 1040 2 0 {name=l167 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1420 1040 0 0 {name=MNSHORTONA W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1440 1010 2 0 {name=l168 lab=SHORT_ON}
C {lab_pin.sym} 1400 1040 0 0 {name=l169 lab=GUARD_SENSE_B}
C {lab_pin.sym} 1440 1070 2 0 {name=l170 lab=SHORT_ON_STACK1}
C {lab_pin.sym} 1440 1040 2 0 {name=l171 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1860 1040 0 0 {name=MNSHORTONB W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1880 1010 2 0 {name=l172 lab=SHORT_ON_STACK1}
C {lab_pin.sym} 1840 1040 0 0 {name=l173 lab=ARM_B}
C {lab_pin.sym} 1880 1070 2 0 {name=l174 lab=SHORT_ON_STACK2}
C {lab_pin.sym} 1880 1040 2 0 {name=l175 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 1040 0 0 {name=MNSHORTONC W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2320 1010 2 0 {name=l176 lab=SHORT_ON_STACK2}
C {lab_pin.sym} 2280 1040 0 0 {name=l177 lab=DELAYED_B}
C {lab_pin.sym} 2320 1070 2 0 {name=l178 lab=GND}
C {lab_pin.sym} 2320 1040 2 0 {name=l179 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 1040 0 0 {name=MPSHORTOFFA W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2760 1010 2 0 {name=l180 lab=VCTL}
C {lab_pin.sym} 2720 1040 0 0 {name=l181 lab=ARM}
C {lab_pin.sym} 2760 1070 2 0 {name=l182 lab=SHORT_OFF}
C {lab_pin.sym} 2760 1040 2 0 {name=l183 lab=VCTL}
T {W 3 u: 35 fF ladder gate in 0.3 ns} 2790 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3180 1040 0 0 {name=MPSHORTOFFB W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3200 1010 2 0 {name=l184 lab=VCTL}
C {lab_pin.sym} 3160 1040 0 0 {name=l185 lab=DELAYED}
C {lab_pin.sym} 3200 1070 2 0 {name=l186 lab=SHORT_OFF}
C {lab_pin.sym} 3200 1040 2 0 {name=l187 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3620 1040 0 0 {name=MNSHORTOFFA W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3640 1010 2 0 {name=l188 lab=SHORT_OFF}
C {lab_pin.sym} 3600 1040 0 0 {name=l189 lab=ARM}
C {lab_pin.sym} 3640 1070 2 0 {name=l190 lab=SHORT_OFF_STACK}
C {lab_pin.sym} 3640 1040 2 0 {name=l191 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4060 1040 0 0 {name=MNSHORTOFFB W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4080 1010 2 0 {name=l192 lab=SHORT_OFF_STACK}
C {lab_pin.sym} 4040 1040 0 0 {name=l193 lab=DELAYED}
C {lab_pin.sym} 4080 1070 2 0 {name=l194 lab=GND}
C {lab_pin.sym} 4080 1040 2 0 {name=l195 lab=GND}
T {Lock delay after SHORT_ON falls} -40 1190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 1300 0 0 {name=MPLOCKDRIVE W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 1270 2 0 {name=l196 lab=VCTL}
C {lab_pin.sym} 80 1300 0 0 {name=l197 lab=DELAYED}
C {lab_pin.sym} 120 1330 2 0 {name=l198 lab=LOCK_DELAY_DRIVE}
C {lab_pin.sym} 120 1300 2 0 {name=l199 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 1300 0 0 {name=MNLOCKDRIVE W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 560 1270 2 0 {name=l200 lab=LOCK_DELAY_DRIVE}
C {lab_pin.sym} 520 1300 0 0 {name=l201 lab=DELAYED}
C {lab_pin.sym} 560 1330 2 0 {name=l202 lab=GND}
C {lab_pin.sym} 560 1300 2 0 {name=l203 lab=GND}
C {sky130_fd_pr/res_high_po_0p35.sym} 980 1300 0 0 {name=RLOCKDELAY L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 980 1270 2 0 {name=l204 lab=LOCK_DELAY_DRIVE}
C {lab_pin.sym} 980 1330 2 0 {name=l205 lab=LOCK_DELAY}
C {lab_pin.sym} 960 1300 0 0 {name=l206 lab=GND}
T {16 k: about 0.5 ns with CLOCKDELAY} 1030 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 1300 0 0 {name=CLOCKDELAY model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 1270 2 0 {name=l207 lab=LOCK_DELAY}
C {lab_pin.sym} 1420 1330 2 0 {name=l208 lab=GND}
T {14 fF MIM} 1470 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1860 1300 0 0 {name=MPLOCKSENSE W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1880 1270 2 0 {name=l209 lab=VCTL}
C {lab_pin.sym} 1840 1300 0 0 {name=l210 lab=LOCK_DELAY}
C {lab_pin.sym} 1880 1330 2 0 {name=l211 lab=LOCK_SENSE}
C {lab_pin.sym} 1880 1300 2 0 {name=l212 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 1300 0 0 {name=MNLOCKSENSE W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2320 1270 2 0 {name=l213 lab=LOCK_SENSE}
C {lab_pin.sym} 2280 1300 0 0 {name=l214 lab=LOCK_DELAY}
C {lab_pin.sym} 2320 1330 2 0 {name=l215 lab=GND}
C {lab_pin.sym} 2320 1300 2 0 {name=l216 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2740 1300 0 0 {name=MPLOCKDELAYED W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2760 1270 2 0 {name=l217 lab=VCTL}
C {lab_pin.sym} 2720 1300 0 0 {name=l218 lab=LOCK_SENSE}
C {lab_pin.sym} 2760 1330 2 0 {name=l219 lab=LOCK_DELAYED_B}
C {lab_pin.sym} 2760 1300 2 0 {name=l220 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3180 1300 0 0 {name=MNLOCKDELAYED W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3200 1270 2 0 {name=l221 lab=LOCK_DELAYED_B}
C {lab_pin.sym} 3160 1300 0 0 {name=l222 lab=LOCK_SENSE}
C {lab_pin.sym} 3200 1330 2 0 {name=l223 lab=GND}
C {lab_pin.sym} 3200 1300 2 0 {name=l224 lab=GND}
T {Pulse latch, set by the gate, cleared by the release} -40 1450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 1560 0 0 {name=MPPULSEA W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 1530 2 0 {name=l225 lab=VCTL}
C {lab_pin.sym} 80 1560 0 0 {name=l226 lab=GATE_B}
C {lab_pin.sym} 120 1590 2 0 {name=l227 lab=PULSE}
C {lab_pin.sym} 120 1560 2 0 {name=l228 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 1560 0 0 {name=MPPULSEB W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 560 1530 2 0 {name=l229 lab=VCTL}
C {lab_pin.sym} 520 1560 0 0 {name=l230 lab=PULSE_B}
C {lab_pin.sym} 560 1590 2 0 {name=l231 lab=PULSE}
C {lab_pin.sym} 560 1560 2 0 {name=l232 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 1560 0 0 {name=MNPULSEA W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 1530 2 0 {name=l233 lab=PULSE}
C {lab_pin.sym} 960 1560 0 0 {name=l234 lab=GATE_B}
C {lab_pin.sym} 1000 1590 2 0 {name=l235 lab=PULSE_STACK}
C {lab_pin.sym} 1000 1560 2 0 {name=l236 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1420 1560 0 0 {name=MNPULSEB W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1440 1530 2 0 {name=l237 lab=PULSE_STACK}
C {lab_pin.sym} 1400 1560 0 0 {name=l238 lab=PULSE_B}
C {lab_pin.sym} 1440 1590 2 0 {name=l239 lab=GND}
C {lab_pin.sym} 1440 1560 2 0 {name=l240 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1860 1560 0 0 {name=MPPULSEBA W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1880 1530 2 0 {name=l241 lab=VCTL}
C {lab_pin.sym} 1840 1560 0 0 {name=l242 lab=RELEASE_N}
C {lab_pin.sym} 1880 1590 2 0 {name=l243 lab=PULSE_B}
C {lab_pin.sym} 1880 1560 2 0 {name=l244 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 1560 0 0 {name=MPPULSEBB W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2320 1530 2 0 {name=l245 lab=VCTL}
C {lab_pin.sym} 2280 1560 0 0 {name=l246 lab=PULSE}
C {lab_pin.sym} 2320 1590 2 0 {name=l247 lab=PULSE_B}
C {lab_pin.sym} 2320 1560 2 0 {name=l248 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2740 1560 0 0 {name=MNPULSEBA W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2760 1530 2 0 {name=l249 lab=PULSE_B}
C {lab_pin.sym} 2720 1560 0 0 {name=l250 lab=RELEASE_N}
C {lab_pin.sym} 2760 1590 2 0 {name=l251 lab=PULSE_B_STACK}
C {lab_pin.sym} 2760 1560 2 0 {name=l252 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3180 1560 0 0 {name=MNPULSEBB W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3200 1530 2 0 {name=l253 lab=PULSE_B_STACK}
C {lab_pin.sym} 3160 1560 0 0 {name=l254 lab=PULSE}
C {lab_pin.sym} 3200 1590 2 0 {name=l255 lab=GND}
C {lab_pin.sym} 3200 1560 2 0 {name=l256 lab=GND}
T {Lock output} -40 1710 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 1820 0 0 {name=MPREQUESTA W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 120 1790 2 0 {name=l257 lab=VCTL}
C {lab_pin.sym} 80 1820 0 0 {name=l258 lab=PULSE_B}
C {lab_pin.sym} 120 1850 2 0 {name=l259 lab=LOCK_REQUEST}
C {lab_pin.sym} 120 1820 2 0 {name=l260 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 540 1820 0 0 {name=MPREQUESTB W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 560 1790 2 0 {name=l261 lab=VCTL}
C {lab_pin.sym} 520 1820 0 0 {name=l262 lab=LOCK_DELAYED_B}
C {lab_pin.sym} 560 1850 2 0 {name=l263 lab=LOCK_REQUEST}
C {lab_pin.sym} 560 1820 2 0 {name=l264 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 1820 0 0 {name=MNREQUESTA W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 1790 2 0 {name=l265 lab=LOCK_REQUEST}
C {lab_pin.sym} 960 1820 0 0 {name=l266 lab=PULSE_B}
C {lab_pin.sym} 1000 1850 2 0 {name=l267 lab=LOCK_REQUEST_STACK}
C {lab_pin.sym} 1000 1820 2 0 {name=l268 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1420 1820 0 0 {name=MNREQUESTB W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1440 1790 2 0 {name=l269 lab=LOCK_REQUEST_STACK}
C {lab_pin.sym} 1400 1820 0 0 {name=l270 lab=LOCK_DELAYED_B}
C {lab_pin.sym} 1440 1850 2 0 {name=l271 lab=GND}
C {lab_pin.sym} 1440 1820 2 0 {name=l272 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1860 1820 0 0 {name=MPLOCKBA W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1880 1790 2 0 {name=l273 lab=VCTL}
C {lab_pin.sym} 1840 1820 0 0 {name=l274 lab=GATE_B}
C {lab_pin.sym} 1880 1850 2 0 {name=l275 lab=LOCKB}
C {lab_pin.sym} 1880 1820 2 0 {name=l276 lab=VCTL}
T {W 4 u: falls within 0.5 ns into 20 fF} 1910 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 1820 0 0 {name=MPLOCKBB W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2320 1790 2 0 {name=l277 lab=VCTL}
C {lab_pin.sym} 2280 1820 0 0 {name=l278 lab=LOCK_REQUEST}
C {lab_pin.sym} 2320 1850 2 0 {name=l279 lab=LOCKB}
C {lab_pin.sym} 2320 1820 2 0 {name=l280 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2740 1820 0 0 {name=MNLOCKBA W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2760 1790 2 0 {name=l281 lab=LOCKB}
C {lab_pin.sym} 2720 1820 0 0 {name=l282 lab=GATE_B}
C {lab_pin.sym} 2760 1850 2 0 {name=l283 lab=LOCKB_STACK}
C {lab_pin.sym} 2760 1820 2 0 {name=l284 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3180 1820 0 0 {name=MNLOCKBB W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3200 1790 2 0 {name=l285 lab=LOCKB_STACK}
C {lab_pin.sym} 3160 1820 0 0 {name=l286 lab=LOCK_REQUEST}
C {lab_pin.sym} 3200 1850 2 0 {name=l287 lab=GND}
C {lab_pin.sym} 3200 1820 2 0 {name=l288 lab=GND}
