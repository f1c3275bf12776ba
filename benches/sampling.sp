* sampling.sp
* ============================================================================
* sampling.sp  sign sampling instant at both gate edges
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/gate_driver.spice
.include ../build/xschem/power_nmos.spice
.include ../build/xschem/sign_detector.spice
.include ../build/xschem/sample_delay.spice
.include ../build/xschem/level_down.spice

* control supply follows VRECT, about 0.87 of the input peak
.param vpk  = 3.0
.param vctl = {0.87*vpk}
.param vdd  = 1.8
.param slew = 0.19e9
.param t_on  = 30n
.param t_off = 40n
.param ac_high = 2.6
.param ac_low  = -0.2
* second pulse, drain rising slowly through zero as the channel closes
* The calibrated rect runs give 9.4 mV/ns at tt and 11.9 mV/ns at ss_hot
* over the last 2.5 ns before the gate falls.
.param t_on2    = 73n
.param t_off2   = 85n
.param ramp     = 10e6
.param ramp_low = -0.1
* IN to gate threshold at tt, from this bench
.param drive_rise = 0.75n
.param drive_fall = 1.15n

* supplies
Vctl   vctl_src 0 {vctl}
Rctl   vctl_src vctl 1
Cctl   vctl 0 100p
Vdd    vdd_src 0 {vdd}
Rdd    vdd_src vdd 1
Cdd    vdd 0 10p

* bias, testbench only
Ibias  vbp 0 10u
Xbias  vbp vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Cvbp   vbp 0 20f

* power-down, driver and sign path enables through 2 kOhm
Vpd    pd_src 0 0
Rpd    pd_src pd 2k
Ven    en_src 0 {vctl}
Ren    en_src en 2k
Rlock  en_src lockb 2k
Vsense sense_src 0 {vctl}
Rsense sense_src sense_en 2k

* switch drain: AC falls through zero at t_on, rises through zero at t_off
Vac    ac_src 0 pwl(0 {ac_high}
+              {t_on - ac_high/slew} {ac_high}
+              {t_on - ac_low/slew} {ac_low}
+              {t_off + ac_low/slew} {ac_low}
+              {t_off + ac_high/slew} {ac_high}
+              {t_on2 - ac_high/slew} {ac_high}
+              {t_on2 - ramp_low/slew} {ramp_low}
+              {t_off2 + ramp_low/ramp} {ramp_low}
+              {t_off2 - ramp_low/ramp} {-ramp_low}
+              {t_off2 - ramp_low/ramp + (ac_high + ramp_low)/slew} {ac_high})
Rac    ac_src ac 10
Cac    ac 0 20f

* gate through the driver, timed to cross threshold at t_on and t_off
Vin    in_src 0 pwl(0 0 {t_on - drive_rise - 0.5n} 0 {t_on - drive_rise + 0.5n} {vctl}
+              {t_off - drive_fall - 0.5n} {vctl} {t_off - drive_fall + 0.5n} 0
+              {t_on2 - drive_rise - 0.5n} 0 {t_on2 - drive_rise + 0.5n} {vctl}
+              {t_off2 - drive_fall - 0.5n} {vctl} {t_off2 - drive_fall + 0.5n} 0)
Rin    in_src in 2k
Xdriver in en lockb gate vctl 0 gate_driver
Xswitch drain gate 0 power_nmos
Rdrain ac drain 1k
Cgate  gate 0 50f

* threshold probe, a copy of the switch at small drain voltage
Vprobe_d probe_d 0 0.05
Vprobe_g probe_g 0 {vctl}
Xprobe  probe_d probe_g 0 power_nmos

* sign path, fed through its own ammeter
Vsupply   vctl sense_vctl 0
Xdetector ac sign_hv vbp pd sense_en sense_vctl 0 sign_detector
Csign_hv  sign_hv 0 5f
Xshift_sign sign_hv sign vdd 0 level_down
Csign     sign 0 5f

* sampling clock path
Xdelay    gate clock_hv vbp pd sense_en sense_vctl 0 sample_delay
Cclock_hv clock_hv 0 5f
Xshift_clock clock_hv clock vdd 0 level_down
Cclock    clock 0 5f

.csparam vctl = {vctl}
.csparam vdd  = {vdd}

.control
set num_threads=1
op
let vth = @m.xprobe.xmn.msky130_fd_pr__nfet_g5v0d10v5[vth]
echo "gate_threshold_v = $&vth"
set threshold = $&vth
save v(ac) v(gate) v(sign_hv) v(clock_hv) v(sign) v(clock) i(vsupply)
tran 5p 110n

let half_ctl = vctl / 2
let half_dd  = vdd / 2

* rising gate edge, AC falling
meas tran ac_fall      when v(ac)=0 fall=1
meas tran gate_on      when v(gate)=$threshold rise=1
meas tran sign_hv_rise when v(sign_hv)=$&half_ctl rise=1
meas tran clock_hv_rise when v(clock_hv)=$&half_ctl rise=1
meas tran sign_rise    when v(sign)=$&half_dd rise=1
meas tran clock_rise   when v(clock)=$&half_dd rise=1

* falling gate edge, AC rising
meas tran ac_rise      when v(ac)=0 rise=1
meas tran gate_off     when v(gate)=$threshold fall=1
meas tran sign_hv_fall when v(sign_hv)=$&half_ctl fall=1
meas tran clock_hv_fall when v(clock_hv)=$&half_ctl fall=1
meas tran sign_fall    when v(sign)=$&half_dd fall=1
meas tran clock_fall   when v(clock)=$&half_dd fall=1

* falling gate edge, AC rising slowly through zero as in the rect run
meas tran ac_ramp      when v(ac)=0 rise=2
meas tran gate_off2    when v(gate)=$threshold fall=2
meas tran sign_hv_ramp when v(sign_hv)=$&half_ctl fall=2
meas tran sign_ramp    when v(sign)=$&half_dd fall=2
meas tran clock_fall2  when v(clock)=$&half_dd fall=2

* the instant seen is the clock edge less the sign path delay
* The falling sample must read the drain where the channel closes, and
* there the drain rises slowly, so the detector's lag on that ramp counts.
let rise_skew      = (clock_rise - (sign_rise - ac_fall) - gate_on) * 1e9
let fall_skew      = (clock_fall2 - (sign_ramp - ac_ramp) - gate_off2) * 1e9
let fall_skew_fast = (clock_fall - (sign_fall - ac_rise) - gate_off) * 1e9
let detector_delay      = (sign_hv_rise - ac_fall) * 1e9
let detector_delay_fall = (sign_hv_fall - ac_rise) * 1e9
let sample_delay        = (clock_hv_rise - gate_on) * 1e9
let sample_delay_fall   = (clock_hv_fall - gate_off) * 1e9
let gate_on_offset      = (gate_on - ac_fall) * 1e9
let gate_off_offset     = (gate_off - ac_rise) * 1e9
let detector_delay_ramp = (sign_hv_ramp - ac_ramp) * 1e9
let sample_delay_fall2  = (clock_fall2 - gate_off2) * 1e9
echo "rise_skew_ns = $&rise_skew"
echo "fall_skew_ns = $&fall_skew"
echo "fall_skew_fast_ns = $&fall_skew_fast"
echo "detector_delay_ns = $&detector_delay"
echo "detector_delay_fall_ns = $&detector_delay_fall"
echo "sample_delay_ns = $&sample_delay"
echo "sample_delay_fall_ns = $&sample_delay_fall"
echo "gate_on_offset_ns = $&gate_on_offset"
echo "gate_off_offset_ns = $&gate_off_offset"
echo "detector_delay_ramp_ns = $&detector_delay_ramp"
echo "sample_delay_ramp_ns = $&sample_delay_fall2"

* sign path current over the same gate pulse, enabled, then disabled
meas tran sense_on avg i(vsupply) from=0 to=60n
let sense_on_current_ua = sense_on * 1e6
echo "sense_on_current_ua = $&sense_on_current_ua"
alter vsense dc=0
op
tran 5p 60n
meas tran sense_off avg i(vsupply) from=0 to=60n
meas tran sign_off_max max v(sign_hv) from=0 to=60n
meas tran clock_off_max max v(clock_hv) from=0 to=60n
let sense_off_current_ua = sense_off * 1e6
let sense_off_out_max_v = sign_off_max
if clock_off_max > sign_off_max
  let sense_off_out_max_v = clock_off_max
end
echo "sense_off_current_ua = $&sense_off_current_ua"
echo "sense_off_out_max_v = $&sense_off_out_max_v"
.endc
.end
