* codescan: switching edges against the trim codes
* ============================================================================
* codescan.sp  turn-on and turn-off error at each code
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pirogue_rect.spice
.include coil_level.spice

* One code steps from 0 to 7, five cycles each, from tscan on, while the
* other is held: sweep=0 steps the on code, sweep=1 the off code.
.param vdd=1.8 vpk=3.0 sweep=0 on_hold=4 off_hold=1
.param vcr0=0.94 vrect0={vcr0*vpk}
.param tscan=1.5u tcode={5/13.56meg} tstop={tscan+8*tcode+20n} tsave={tscan-50n}

* source and terminal probe
xsource  src1 ac2 coil_level vpk={vpk}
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

* logic supply and code steps, through 2 kOhm with 1 ns edges
* The held code is selected by a testbench source. Both halves take the
* same codes, each pin through its own resistor.
* CAL_BUSY is held high, as during a search, whose trials the scan is
* compared with, so that the sign path loads the terminals as it does then.
vvdd     vdd_s 0 {vdd}
rvdd     vdd_s vdd 1
vpd      pd_s 0 0
rpd      pd_s pd 2k
vb0      b0_s 0 pwl(0 0 {tscan+1*tcode} 0 {tscan+1*tcode+1n} {vdd} {tscan+2*tcode} {vdd} {tscan+2*tcode+1n} 0
+                   {tscan+3*tcode} 0 {tscan+3*tcode+1n} {vdd} {tscan+4*tcode} {vdd} {tscan+4*tcode+1n} 0
+                   {tscan+5*tcode} 0 {tscan+5*tcode+1n} {vdd} {tscan+6*tcode} {vdd} {tscan+6*tcode+1n} 0
+                   {tscan+7*tcode} 0 {tscan+7*tcode+1n} {vdd})
vb1      b1_s 0 pwl(0 0 {tscan+2*tcode} 0 {tscan+2*tcode+1n} {vdd} {tscan+4*tcode} {vdd} {tscan+4*tcode+1n} 0
+                   {tscan+6*tcode} 0 {tscan+6*tcode+1n} {vdd})
vb2      b2_s 0 pwl(0 0 {tscan+4*tcode} 0 {tscan+4*tcode+1n} {vdd})
bon0     con0_s  0 v='(1-{sweep})*v(b0_s) + {sweep}*{vdd}*({on_hold}-2*floor({on_hold}/2))'
bon1     con1_s  0 v='(1-{sweep})*v(b1_s) + {sweep}*{vdd}*(floor({on_hold}/2)-2*floor({on_hold}/4))'
bon2     con2_s  0 v='(1-{sweep})*v(b2_s) + {sweep}*{vdd}*floor({on_hold}/4)'
boff0    coff0_s 0 v='{sweep}*v(b0_s) + (1-{sweep})*{vdd}*({off_hold}-2*floor({off_hold}/2))'
boff1    coff1_s 0 v='{sweep}*v(b1_s) + (1-{sweep})*{vdd}*(floor({off_hold}/2)-2*floor({off_hold}/4))'
boff2    coff2_s 0 v='{sweep}*v(b2_s) + (1-{sweep})*{vdd}*floor({off_hold}/4)'
rcon0    con0_s  con0  2k
rcon1    con1_s  con1  2k
rcon2    con2_s  con2  2k
rcoff0   coff0_s coff0 2k
rcoff1   coff1_s coff1 2k
rcoff2   coff2_s coff2 2k
rcon_b0  con0_s  con_b0 2k
rcon_b1  con1_s  con_b1 2k
rcon_b2  con2_s  con_b2 2k
rcoff_b0 coff0_s coff_b0 2k
rcoff_b1 coff1_s coff_b1 2k
rcoff_b2 coff2_s coff_b2 2k
vbusy    busy_s 0 {vdd}
rbusy    busy_s cal_busy 2k
cgate_a  gate_a 0 5f
cgate_b  gate_b 0 5f
csign_a  sign_a 0 5f
csign_b  sign_b 0 5f

* start from initial conditions
* No operating point is solved. Every node not named here starts at 0 V
* and the tank at rest, so the start is the same at every corner and seed.
.ic v(vrect)={vrect0}
.save v(ac1) v(ac2) i(vsw_a) i(vsw_b) v(xdut.xa.gate) v(xdut.xb.gate)
.tran 50p {tstop} {tsave} 200p uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let ac_a = v(ac1)
let ac_b = v(ac2)
let gate_a = v(xdut.xa.gate)
let gate_b = v(xdut.xb.gate)
let iswitch_a = i(vsw_a)
let iswitch_b = i(vsw_b)
wrdata codescan.txt ac_a ac_b gate_a gate_b iswitch_a iswitch_b
.endc
.end
