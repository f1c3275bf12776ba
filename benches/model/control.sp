model fit: control current, bias start and terminal capacitance
* ============================================================================
* control.sp  the macro at rest, enabled and in power-down
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/pirogue_rect.spice
.include ../../build/extracted/half_core_merged.spice

* control supply at VRECT, 0.94 of the input peak as in the rect bench
.param vpk=3.0 vctl={0.94*vpk} vdd=1.8

* ---------------------------------------------------------------------------
* Supplies, terminals and codes (4 on every code)
* ---------------------------------------------------------------------------
* The terminals rest half a volt below VRECT, so every switch is off and
* each comparator waits above its on trip.
Vrect vrect 0 {vctl}
Vctl vctl 0 {vctl}
Vlogic vdd 0 {vdd}
Vac1 ac1 0 dc {vctl-0.5} ac 1
Vac2 ac2 0 {vctl-0.5}
Vpd pd_source 0 pwl(0 {vdd} 50n {vdd} 51n 0)
Rpd pd_source pd 2k
Vlow low 0 0
Vhigh high 0 {vdd}

* CAL_BUSY rises at 500 ns, after the enabled reading, so that the sign
* path's own current is read apart.
Vbusy busy_source 0 pwl(0 0 500n 0 501n {vdd})
Rbusy busy_source busy 2k

Xdut ac1 ac2 vrect vctl vdd 0 0 0 pd busy low low high low low high low low high low low high
+ gate_a gate_b sign_a sign_b pirogue_rect
Cgate_a gate_a 0 5f
Cgate_b gate_b 0 5f
Csign_a sign_a 0 5f
Csign_b sign_b 0 5f

* The terminal capacitance is read enabled, at the carrier, from the
* operating point with PD low. The transient then starts in power-down and
* releases PD at 50 ns.
.control
set num_threads=1
let logic_level = @Vlogic[dc]
set logic_level = "$&logic_level"
alter Vpd pwl = [ 0 0 1 0 ]
op
ac lin 1 13.56meg 13.56meg
let c_term = -imag(i(Vac1)) / (2*pi*13.56e6)
let c_term_pf = c_term * 1e12
echo "c_term_pf = $&c_term_pf"
alter Vpd pwl = [ 0 $logic_level 50n $logic_level 51n 0 ]
save v(xdut.bias_ok) i(Vctl)
tran 1n 700n
let ictl = -i(Vctl)
meas tran i_pd avg ictl from=20n to=50n
meas tran i_active avg ictl from=400n to=500n
meas tran i_busy avg ictl from=600n to=700n
meas tran bias_ok when v(xdut.bias_ok)=1.3 rise=1 from=50n
let i_pd_na = i_pd * 1e9
let i_active_ua = i_active * 1e6
let i_sense_ua = (i_busy - i_active) * 1e6
let t_bias_ns = (bias_ok - 50.5n) * 1e9
echo "i_pd_na = $&i_pd_na"
echo "i_active_ua = $&i_active_ua"
echo "i_sense_ua = $&i_sense_ua"
echo "t_bias_ns = $&t_bias_ns"
.endc
.end
