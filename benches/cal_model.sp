* cal_model: rect_cal against the switch-delay model
* ============================================================================
* cal_model.sp  calibration sequences on the model of the macro
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pirogue_rect_model.spice
.include coil_level.spice
.include cal_logic.spice

.param vdd=1.8 vpk=3.0 cal=1 code_on=4 code_off=4 code_on_b=-1 code_off_b=-1 busy=-1
.param vcr0=0.94 vrect0={vcr0*vpk}
.param tstop=5u tmax=100p

* Control sequence of one case. PD starts at pd_start and falls at
* pd_release, rises again at pd_on and falls at pd_off. RST_N rises at
* rst_release, and RECAL pulses for 100 ns from recal_at. Times past tstop
* leave an event out.
.param pd_start=0 pd_release=1n pd_on=2 pd_off=3 rst_release=20n recal_at=4

* The source holds its active amplitude through one power-down window with
* lowpd=1, from tpd to trelease, as the primary's power control would.
.param lowpd=0 tpd=1 trelease=1

* source and terminal probe
xsource  src1 ac2 coil_level vpk={vpk} lowpd={lowpd} tpd={tpd} trelease={trelease}
viin     src1 ac1 0

* macro on the model
xdut     ac1 ac2 vrect vctl vdd 0 0 0 pd cal_busy
+        con_a0 con_a1 con_a2 coff_a0 coff_a1 coff_a2
+        con_b0 con_b1 con_b2 coff_b0 coff_b1 coff_b2 gate_a gate_b sign_a sign_b pirogue_rect
vctlp    vrect vctl 0

* load
rload    vrect 0 1k
cload    vrect 0 1n

* logic supply and inputs, through 2 kOhm with 1 ns edges
vvdd     vdd 0 {vdd}
vpd      pd_s 0 pwl(0 {vdd*pd_start} {pd_release} {vdd*pd_start} {pd_release+1n} 0
+                  {pd_on} 0 {pd_on+1n} {vdd} {pd_off} {vdd} {pd_off+1n} 0)
rpd      pd_s pd 2k
vrst     rst_s 0 pwl(0 0 {rst_release} 0 {rst_release+1n} {vdd})
vrecal   recal_s 0 pwl(0 0 {recal_at} 0 {recal_at+1n} {vdd} {recal_at+101n} {vdd} {recal_at+102n} 0)

* calibration logic, or fixed codes with cal=0
xcal     pd_s rst_s recal_s gate_a gate_b sign_a sign_b
+        con_a0 con_a1 con_a2 coff_a0 coff_a1 coff_a2
+        con_b0 con_b1 con_b2 coff_b0 coff_b1 coff_b2 cal_busy
+        cal_logic vdd={vdd} cal={cal} code_on={code_on} code_off={code_off}
+        code_on_b={code_on_b} code_off_b={code_off_b} busy={busy}
cgate_a  gate_a 0 5f
cgate_b  gate_b 0 5f
csign_a  sign_a 0 5f
csign_b  sign_b 0 5f

.ic v(vrect)={vrect0}
.option xtrtol=7

.save v(ac1) v(ac2) v(vrect) v(gate_a) v(gate_b) v(sign_a) v(sign_b) v(cal_busy) v(pd)
+     v(con_a0) v(con_a1) v(con_a2) v(coff_a0) v(coff_a1) v(coff_a2)
+     v(con_b0) v(con_b1) v(con_b2) v(coff_b0) v(coff_b1) v(coff_b2) v(xdut.xa.gate) v(xdut.xb.gate)
.tran 50p {tstop} 0 {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let ac1 = v(ac1)
let ac2 = v(ac2)
let vout = v(vrect)
let clock_a = v(gate_a)
let clock_b = v(gate_b)
let sign_a = v(sign_a)
let sign_b = v(sign_b)
let cal_busy = v(cal_busy)
let pd = v(pd)
let on_a0 = v(con_a0)
let on_a1 = v(con_a1)
let on_a2 = v(con_a2)
let off_a0 = v(coff_a0)
let off_a1 = v(coff_a1)
let off_a2 = v(coff_a2)
let on_b0 = v(con_b0)
let on_b1 = v(con_b1)
let on_b2 = v(con_b2)
let off_b0 = v(coff_b0)
let off_b1 = v(coff_b1)
let off_b2 = v(coff_b2)
let switch_a = v(xdut.xa.gate)
let switch_b = v(xdut.xb.gate)
wrdata cal_model.txt ac1 ac2 vout clock_a clock_b sign_a sign_b cal_busy pd on_a0 on_a1 on_a2 off_a0 off_a1 off_a2
+ on_b0 on_b1 on_b2 off_b0 off_b1 off_b2 switch_a switch_b
.endc
.end
