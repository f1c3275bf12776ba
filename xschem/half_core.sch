v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
half_core.sch  comparator, offset ladders, driver and switch
============================================================} -40 -420 0 0 0.4 0.4 {}
T {The five leaves of one rectifier half, drawn as one layout.
CMP, INP and INN stay inside, so the drawn wiring replaces their estimated loads.} -40 -330 0 0 0.3 0.3 {}
C {iopin.sym} 0 -240 0 0 {name=p1 lab=AC}
C {iopin.sym} 100 -240 0 0 {name=p2 lab=PGND}
C {iopin.sym} 200 -240 0 0 {name=p3 lab=GATE}
C {ipin.sym} 300 -240 0 0 {name=p4 lab=ON_BY0}
C {ipin.sym} 400 -240 0 0 {name=p5 lab=ON_BY1}
C {ipin.sym} 500 -240 0 0 {name=p6 lab=ON_BY2}
C {ipin.sym} 600 -240 0 0 {name=p7 lab=OFF_BY0}
C {ipin.sym} 700 -240 0 0 {name=p8 lab=OFF_BY1}
C {ipin.sym} 800 -240 0 0 {name=p9 lab=OFF_BY2}
C {ipin.sym} 900 -240 0 0 {name=p10 lab=SHORT_ON}
C {ipin.sym} 1000 -240 0 0 {name=p11 lab=SHORT_OFF}
C {ipin.sym} 1100 -240 0 0 {name=p12 lab=LOCKB}
C {ipin.sym} 1200 -240 0 0 {name=p13 lab=EN}
C {ipin.sym} 1300 -240 0 0 {name=p14 lab=VBP}
C {ipin.sym} 1400 -240 0 0 {name=p15 lab=PD}
C {iopin.sym} 1500 -240 0 0 {name=p16 lab=VCTL}
C {iopin.sym} 1600 -240 0 0 {name=p17 lab=GND}
C {offset_ladder_on.sym} 200 0 0 0 {name=xon}
C {lab_pin.sym} 120 10 0 0 {name=l_xon_0 lab=INN}
C {lab_pin.sym} 120 30 0 0 {name=l_xon_1 lab=GND}
C {lab_pin.sym} 120 50 0 0 {name=l_xon_2 lab=ON_BY0}
C {lab_pin.sym} 120 70 0 0 {name=l_xon_3 lab=ON_BY1}
C {lab_pin.sym} 120 90 0 0 {name=l_xon_4 lab=ON_BY2}
C {lab_pin.sym} 120 110 0 0 {name=l_xon_5 lab=SHORT_ON}
T {turn-on offset, GND side of the pair} 120 -60 0 0 0.2 0.2 {}
C {offset_ladder_off.sym} 600 0 0 0 {name=xoff}
C {lab_pin.sym} 520 10 0 0 {name=l_xoff_0 lab=INP}
C {lab_pin.sym} 520 30 0 0 {name=l_xoff_1 lab=AC}
C {lab_pin.sym} 520 50 0 0 {name=l_xoff_2 lab=OFF_BY0}
C {lab_pin.sym} 520 70 0 0 {name=l_xoff_3 lab=OFF_BY1}
C {lab_pin.sym} 520 90 0 0 {name=l_xoff_4 lab=OFF_BY2}
C {lab_pin.sym} 520 110 0 0 {name=l_xoff_5 lab=SHORT_OFF}
C {lab_pin.sym} 520 130 0 0 {name=l_xoff_6 lab=GND}
T {turn-off offset, bodies on GND} 520 -60 0 0 0.2 0.2 {}
C {comparator.sym} 1000 0 0 0 {name=xcomp}
C {lab_pin.sym} 920 10 0 0 {name=l_xcomp_0 lab=INP}
C {lab_pin.sym} 920 30 0 0 {name=l_xcomp_1 lab=INN}
C {lab_pin.sym} 920 50 0 0 {name=l_xcomp_7 lab=AC}
C {lab_pin.sym} 920 70 0 0 {name=l_xcomp_2 lab=CMP}
C {lab_pin.sym} 920 90 0 0 {name=l_xcomp_3 lab=VBP}
C {lab_pin.sym} 920 110 0 0 {name=l_xcomp_4 lab=PD}
C {lab_pin.sym} 920 130 0 0 {name=l_xcomp_5 lab=VCTL}
C {lab_pin.sym} 920 150 0 0 {name=l_xcomp_6 lab=GND}
T {input pair in common centroid} 920 -60 0 0 0.2 0.2 {}
C {gate_driver.sym} 1400 0 0 0 {name=xdrv}
C {lab_pin.sym} 1320 10 0 0 {name=l_xdrv_0 lab=CMP}
C {lab_pin.sym} 1320 30 0 0 {name=l_xdrv_1 lab=EN}
C {lab_pin.sym} 1320 50 0 0 {name=l_xdrv_2 lab=LOCKB}
C {lab_pin.sym} 1320 70 0 0 {name=l_xdrv_3 lab=GATE}
C {lab_pin.sym} 1320 90 0 0 {name=l_xdrv_4 lab=VCTL}
C {lab_pin.sym} 1320 110 0 0 {name=l_xdrv_5 lab=GND}
T {placed at the switch gate} 1320 -60 0 0 0.2 0.2 {}
C {power_nmos.sym} 1800 0 0 0 {name=xswitch}
C {lab_pin.sym} 1720 10 0 0 {name=l_xswitch_0 lab=AC}
C {lab_pin.sym} 1720 30 0 0 {name=l_xswitch_1 lab=GATE}
C {lab_pin.sym} 1720 50 0 0 {name=l_xswitch_2 lab=PGND}
T {46 fingers in p+ and n-well rings} 1720 -60 0 0 0.2 0.2 {}
