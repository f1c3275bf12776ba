* pdown: control current in power-down with the coil idle
* ============================================================================
* pdown.sp  control supply current in power-down
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pirogue_rect.spice
.include coil_source.spice

.param vdd=1.8 vrect_held=3.4

* idle coil, no EMF
xsource  src1 ac2 coil_source vpk=0 emf0=0 gain=0
viin     src1 ac1 0

* macro
xdut     ac1 ac2 vrect vctl vdd 0 0 0 pd con0 con1 con2 coff0 coff1 coff2
+        gate_a gate_b sign_a sign_b pirogue_rect
vctlp    vrect vctl 0

* output held
vheld    held 0 {vrect_held}
rheld    held vrect 1
cload    vrect 0 1n
rload    vrect 0 1k

* logic supply and inputs: power-down asserted, codes 4
vvdd     vdd_s 0 {vdd}
rvdd     vdd_s vdd 1
vpd      pd_s 0 {vdd}
rpd      pd_s pd 2k
vcon     con_s 0 0
vcset    cset_s 0 {vdd}
rcon0    con_s  con0  2k
rcon1    con_s  con1  2k
rcon2    cset_s con2  2k
rcoff0   con_s  coff0 2k
rcoff1   con_s  coff1 2k
rcoff2   cset_s coff2 2k
cgate_a  gate_a 0 5f
cgate_b  gate_b 0 5f
csign_a  sign_a 0 5f
csign_b  sign_b 0 5f

.save v(vctl) i(vctlp)
.tran 1n 2u 0 5n

.control
set num_threads=1
run
meas tran ictl_avg avg i(vctlp) from=1.5u to=2u
let control_current_ua = ictl_avg * 1e6
print control_current_ua
.endc
.end
