* pdown: control current in power-down, coil idle or driving
* ============================================================================
* pdown.sp  control supply current in power-down
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pirogue_rect.spice
.include coil_source.spice

.param vdd=1.8 vrect_held=3.4 drive=0 vpk_drive=3.0
* From the zero start the idle terminals charge through leakage alone and
* take several microseconds to reach their level, so the idle case runs
* 10 us. Its 1 ns steps keep the run short.
.param tstop={10u - drive*7u} tmax={5n - drive*4.8n} tavg={tstop - 1u}

* Coil idle with VRECT held (drive=0), or driven at vpk_drive with VRECT
* left to the passive path (drive=1). The driven case starts near its
* settled EMF and output to keep the run short.
xsource  src1 ac2 coil_source vpk={drive*vpk_drive} emf0={drive*0.45*vpk_drive} gain={drive}
viin     src1 ac1 0

* macro
xdut     ac1 ac2 vrect vctl vdd 0 0 0 pd cal_busy
+        con0 con1 con2 coff0 coff1 coff2 con_b0 con_b1 con_b2 coff_b0 coff_b1 coff_b2
+        gate_a gate_b sign_a sign_b pirogue_rect
vctlp    vrect vctl 0

* output held
vheld    held 0 {vrect_held}
rheld    held vrect {1 + drive*1e12}
cload    vrect 0 1n
rload    vrect 0 1k

* logic supply and inputs: power-down asserted, codes 4
* CAL_BUSY is high, as after a reset or RECAL with the search still to
* run, so that PD alone must hold the sign path off.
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
rcon_b0  con_s  con_b0 2k
rcon_b1  con_s  con_b1 2k
rcon_b2  cset_s con_b2 2k
rcoff_b0 con_s  coff_b0 2k
rcoff_b1 con_s  coff_b1 2k
rcoff_b2 cset_s coff_b2 2k
rbusy    cset_s cal_busy 2k
cgate_a  gate_a 0 5f
cgate_b  gate_b 0 5f
csign_a  sign_a 0 5f
csign_b  sign_b 0 5f

* start from initial conditions
* No operating point is solved. Every node not named here starts at 0 V
* and the tank at rest, so the start is the same at every corner and seed.
.ic v(vrect)={vrect_held - drive*(vrect_held - 0.8*vpk_drive)} v(xsource.amp)={drive*0.45*vpk_drive}
.save v(vctl) i(vctlp) v(ac1) v(ac2)
.tran 1n {tstop} 0 {tmax} uic
.csparam drive={drive} tavg={tavg} tstop={tstop}

.control
set num_threads=1
run
meas tran ictl_avg avg i(vctlp) from=$&tavg to=$&tstop
meas tran vrect_avg avg v(vctl) from=$&tavg to=$&tstop
meas tran ac_low min v(ac1) from=$&tavg to=$&tstop
let vin = v(ac1) - v(ac2)
meas tran vin_high max vin from=$&tavg to=$&tstop
let current_ua = ictl_avg * 1e6
if drive > 0.5
  let driving_current_ua = current_ua
  let driving_vrect_v = vrect_avg
  let driving_ac_min_v = ac_low
  let driving_vin_peak_v = vin_high
  print driving_current_ua driving_vrect_v driving_ac_min_v driving_vin_peak_v
else
  let control_current_ua = current_ua
  print control_current_ua
end
.endc
.end
