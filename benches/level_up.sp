level shifter block testbench
* ============================================================================
* level_up.sp  level_up and level_up_set power-up state and switching
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/level_up.spice
.include ../build/xschem/level_up_set.spice

.param vdd        = 1.8
* control supply follows VRECT, about 0.87 of the input peak
.param vpk        = 3.0
.param vctl_final = {0.87*vpk}
.param tramp      = 1u
.param tvdd       = {tramp+2u}
.param tin        = {tvdd+3u}

* ----------------------------------------------------------------------------
* Supplies
* VCTL ramps from 0 V with VDD held at 0 V, VDD rises 2 us after the ramp.
* ----------------------------------------------------------------------------
vctl_source  ctl_source 0  pwl(0 0 {tramp} {vctl_final})
rctl         ctl_source VCTL  10
cctl         VCTL 0  100p
vctl_meter   VCTL vctl_cells  0

vdd_source   vdd_source 0  pwl(0 0 {tvdd} 0 {tvdd+1u} {vdd})
rvdd         vdd_source VDD  10
cvdd         VDD 0  10p
vdd_meter    VDD vdd_cells  0

* ----------------------------------------------------------------------------
* Inputs, 2 kOhm and 1 ns edges
* Both inputs rise at tin, fall at tin+1u and rise again at tin+2u.
* ----------------------------------------------------------------------------
vin_source   in_source 0  pwl(0 0 {tin} 0 {tin+1n} {vdd} {tin+1u} {vdd} {tin+1u+1n} 0
+                            {tin+2u} 0 {tin+2u+1n} {vdd})
rin_up       in_source IN_UP  2k
rin_set      in_source IN_SET  2k

xup   IN_UP OUT_UP OUTB_UP vdd_cells vctl_cells 0  level_up
xset  IN_SET OUT_SET OUTB_SET vdd_cells vctl_cells 0  level_up_set

* next stage estimate
cout_up     OUT_UP 0  100f
coutb_up    OUTB_UP 0  100f
cout_set    OUT_SET 0  100f
coutb_set   OUTB_SET 0  100f

* wire load estimate
cwire_1  OUT_UP 0  20f
cwire_2  OUTB_UP 0  20f
cwire_3  OUT_SET 0  20f
cwire_4  OUTB_SET 0  20f
cwire_5  IN_UP 0  10f
cwire_6  IN_SET 0  10f

* constants for the control block
.csparam vdd_level = {vdd}
.csparam ctl_level = {vctl_final}
.csparam t_ramp = {tramp}
.csparam t_vdd = {tvdd}
.csparam t_in = {tin}

.save v(IN_UP) v(IN_SET) v(OUT_UP) v(OUTB_UP) v(OUT_SET) v(OUTB_SET) i(vctl_meter) i(vdd_meter)

.control
set num_threads=1
let t_stop = t_in+3u
tran 0.2n $&t_stop

* state with VDD absent
meas tran up_absent avg v(OUT_UP) from={t_ramp+1.5u} to={t_vdd}
meas tran upb_absent avg v(OUTB_UP) from={t_ramp+1.5u} to={t_vdd}
meas tran set_absent avg v(OUT_SET) from={t_ramp+1.5u} to={t_vdd}
meas tran setb_absent avg v(OUTB_SET) from={t_ramp+1.5u} to={t_vdd}
let up_absent_v = up_absent
let set_absent_v = set_absent
let up_absent_outb_v = upb_absent
let set_absent_outb_v = setb_absent

* delays, input at vdd/2 to output at vctl_final/2
meas tran up_rise trig v(IN_UP) val={vdd_level/2} rise=1 td={t_in-10n} targ v(OUT_UP) val={ctl_level/2} rise=1 td={t_in-10n}
meas tran up_fall trig v(IN_UP) val={vdd_level/2} fall=1 td={t_in+0.5u} targ v(OUT_UP) val={ctl_level/2} fall=1 td={t_in+0.5u}
meas tran upb_fall trig v(IN_UP) val={vdd_level/2} rise=1 td={t_in-10n} targ v(OUTB_UP) val={ctl_level/2} fall=1 td={t_in-10n}
meas tran upb_rise trig v(IN_UP) val={vdd_level/2} fall=1 td={t_in+0.5u} targ v(OUTB_UP) val={ctl_level/2} rise=1 td={t_in+0.5u}
meas tran set_rise trig v(IN_SET) val={vdd_level/2} rise=1 td={t_in+1.5u} targ v(OUT_SET) val={ctl_level/2} rise=1 td={t_in+1.5u}
meas tran set_fall trig v(IN_SET) val={vdd_level/2} fall=1 td={t_in+0.5u} targ v(OUT_SET) val={ctl_level/2} fall=1 td={t_in+0.5u}
meas tran setb_fall trig v(IN_SET) val={vdd_level/2} rise=1 td={t_in+1.5u} targ v(OUTB_SET) val={ctl_level/2} fall=1 td={t_in+1.5u}
meas tran setb_rise trig v(IN_SET) val={vdd_level/2} fall=1 td={t_in+0.5u} targ v(OUTB_SET) val={ctl_level/2} rise=1 td={t_in+0.5u}
let delay = max(max(max(up_rise, up_fall), max(upb_fall, upb_rise)), max(max(set_rise, set_fall), max(setb_fall, setb_rise)))
let delay_ns = delay*1e9

* static current, each input state held, and with VDD absent
meas tran ictl_high avg i(vctl_meter) from={t_in+0.5u} to={t_in+1u}
meas tran ictl_low avg i(vctl_meter) from={t_in+1.5u} to={t_in+2u}
meas tran ictl_absent avg i(vctl_meter) from={t_ramp+1.5u} to={t_vdd}
meas tran ivdd_high avg i(vdd_meter) from={t_in+0.5u} to={t_in+1u}
meas tran ivdd_low avg i(vdd_meter) from={t_in+1.5u} to={t_in+2u}
let static_current_na = max(abs(ictl_high), abs(ictl_low))*1e9
let absent_current_na = abs(ictl_absent)*1e9
let static_vdd_na = max(abs(ivdd_high), abs(ivdd_low))*1e9

* levels after switching
meas tran up_high avg v(OUT_UP) from={t_in+0.5u} to={t_in+1u}
meas tran set_low avg v(OUT_SET) from={t_in+1.5u} to={t_in+2u}
let up_high_v = up_high
let set_low_v = set_low

echo "up_absent_v = $&up_absent_v"
echo "set_absent_v = $&set_absent_v"
echo "up_absent_outb_v = $&up_absent_outb_v"
echo "set_absent_outb_v = $&set_absent_outb_v"
echo "delay_ns = $&delay_ns"
echo "static_current_na = $&static_current_na"
echo "static_vdd_na = $&static_vdd_na"
echo "absent_current_na = $&absent_current_na"
echo "up_high_v = $&up_high_v"
echo "set_low_v = $&set_low_v"
.endc
.end
