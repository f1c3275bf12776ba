* gate_driver.sp
* ============================================================================
* gate_driver.sp  driver timing and power into the switch
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/gate_driver.spice
.include ../build/xschem/power_nmos.spice

* control supply follows VRECT, about 0.87 of the input peak
.param vpk  = 3.0
.param vctl = {0.87*vpk}
.param period = 73.75n
.param width  = 10n

* supply
Vctl   vctl_src 0 {vctl}
Rctl   vctl_src vctl 1
Cctl   vctl 0 100p

* logic inputs through 2 kOhm
Vin    in_src 0 pulse(0 {vctl} 10n 1n 1n {width - 1n} {period})
Rin    in_src in 2k
Ven    en_src 0 pwl(0 {vctl} {3*period} {vctl} {3*period + 1n} 0 {5*period} 0 {5*period + 1n} {vctl})
Ren    en_src en 2k
Vlock  lock_src 0 pwl(0 {vctl} {5*period} {vctl} {5*period + 1n} 0)
Rlock  lock_src lockb 2k

Xdriver in en lockb gate vctl 0 gate_driver

* switch with its drain held near ground, as at a zero-voltage turn-on
Xswitch drain gate 0 power_nmos
Rdrain drain 0 10

* wire load estimate
Cgate  gate 0 50f

.tran 10p {7*period}

* timing on the second period
.meas tran in_rise   when v(in)='vctl/2'   rise=2
.meas tran out_rise  when v(gate)='vctl/2' rise=2
.meas tran in_fall   when v(in)='vctl/2'   fall=2
.meas tran out_fall  when v(gate)='vctl/2' fall=2
.meas tran g10_rise  when v(gate)='0.1*vctl' rise=2
.meas tran g90_rise  when v(gate)='0.9*vctl' rise=2
.meas tran g90_fall  when v(gate)='0.9*vctl' fall=2
.meas tran g10_fall  when v(gate)='0.1*vctl' fall=2
.meas tran delay_rise_ns param='(out_rise - in_rise)*1e9'
.meas tran delay_fall_ns param='(out_fall - in_fall)*1e9'
.meas tran gate_rise_ns  param='(g90_rise - g10_rise)*1e9'
.meas tran gate_fall_ns  param='(g10_fall - g90_fall)*1e9'

* power over the third period, input charge over its rising edge
.meas tran supply_charge integ i(vctl) from={2*period} to={3*period}
.meas tran driver_power_uw param='-supply_charge*vctl/period*1e6'
.meas tran in_charge integ i(vin) from={2*period + 9n} to={2*period + 14n}
.meas tran in_cap_ff param='-in_charge/vctl*1e15'

* gate held low by EN, then by LOCKB
.meas tran gate_max_en   max v(gate) from={3*period + 5n} to={5*period}
.meas tran gate_max_lock max v(gate) from={5*period + 5n} to={7*period}
.meas tran en_hold_ok   param='gate_max_en < 0.1 ? 1 : 0'
.meas tran lock_hold_ok param='gate_max_lock < 0.1 ? 1 : 0'

.save v(in) v(gate) i(vctl) i(vin)
.control
set num_threads=1
.endc
.end
