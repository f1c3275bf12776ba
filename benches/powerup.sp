* powerup: first power-up with the logic supply absent
* ============================================================================
* powerup.sp  active switching before VDD, shifter states with VDD absent
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pirogue_rect.spice
.include coil_source.spice

.param vdd=1.8 vpk=3.0 emf0=0
.param tvdd=6u tstop=8u tsave=4u

* source from rest
xsource  src1 ac2 coil_source vpk={vpk} emf0={emf0}
viin     src1 ac1 0

* macro
xdut     ac1 ac2 vrect vctl vdd 0 pgnd_a pgnd_b pd cal_busy
+        con0 con1 con2 coff0 coff1 coff2 con_b0 con_b1 con_b2 coff_b0 coff_b1 coff_b2
+        gate_a gate_b sign_a sign_b pirogue_rect
vctlp    vrect vctl 0
vsw_a    0 pgnd_a 0
vsw_b    0 pgnd_b 0

* load
rload    vrect 0 1k
cload    vrect 0 1n

* logic supply rises late, then the inputs ask for codes 4 on both halves
* and CAL_BUSY high, the logic's state out of reset
vvdd     vdd_s 0 pwl(0 0 {tvdd} 0 {tvdd+1u} {vdd})
rvdd     vdd_s vdd 1
rpd      0 pd 2k
vcset    cset_s 0 pwl(0 0 {tvdd+1.2u} 0 {tvdd+1.2u+1n} {vdd})
rcon0    0 con0  2k
rcon1    0 con1  2k
rcon2    cset_s con2  2k
rcoff0   0 coff0 2k
rcoff1   0 coff1 2k
rcoff2   cset_s coff2 2k
rcon_b0  0 con_b0  2k
rcon_b1  0 con_b1  2k
rcon_b2  cset_s con_b2  2k
rcoff_b0 0 coff_b0 2k
rcoff_b1 0 coff_b1 2k
rcoff_b2 cset_s coff_b2 2k
rbusy    cset_s cal_busy 2k
cgate_a  gate_a 0 5f
cgate_b  gate_b 0 5f
csign_a  sign_a 0 5f
csign_b  sign_b 0 5f

* start from initial conditions
* No operating point is solved. Every node not named here starts at 0 V
* and the tank at rest, so the start is the same at every corner and seed.
.ic v(xsource.amp)={emf0} v(xsource.hold)={emf0}
.save v(ac1) v(ac2) v(vrect) v(vdd) v(xdut.xa.gate) v(xdut.xb.gate) v(xdut.pd_h)
+     v(xdut.on_a0_h) v(xdut.on_a1_h) v(xdut.on_a2_h) v(xdut.off_a0_h) v(xdut.off_a1_h) v(xdut.off_a2_h)
+     v(xdut.on_b0_h) v(xdut.on_b1_h) v(xdut.on_b2_h) v(xdut.off_b0_h) v(xdut.off_b1_h) v(xdut.off_b2_h)
.tran 50p {tstop} {tsave} 400p uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vin = v(ac1) - v(ac2)
let vout = v(vrect)
let logic = v(vdd)
let gate_a = v(xdut.xa.gate)
let gate_b = v(xdut.xb.gate)
let pd_h = v(xdut.pd_h)
let on_a0 = v(xdut.on_a0_h)
let on_a1 = v(xdut.on_a1_h)
let on_a2 = v(xdut.on_a2_h)
let off_a0 = v(xdut.off_a0_h)
let off_a1 = v(xdut.off_a1_h)
let off_a2 = v(xdut.off_a2_h)
let on_b0 = v(xdut.on_b0_h)
let on_b1 = v(xdut.on_b1_h)
let on_b2 = v(xdut.on_b2_h)
let off_b0 = v(xdut.off_b0_h)
let off_b1 = v(xdut.off_b1_h)
let off_b2 = v(xdut.off_b2_h)
wrdata powerup.txt vin vout logic gate_a gate_b pd_h on_a0 on_a1 on_a2 off_a0 off_a1 off_a2
+ on_b0 on_b1 on_b2 off_b0 off_b1 off_b2
.endc
.end
