offset sequencer block testbench
* ============================================================================
* sequencer.sp  offset sequence and lock against gate and drain
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/offset_sequencer.spice
.include ../build/xschem/offset_ladder_on.spice
.include ../build/xschem/offset_ladder_off.spice

.param vpk=3.0
.param vctl={0.87*vpk}

* ---------------------------------------------------------------------------
* Drain waveform
* AC falls through zero at 0.19 V/ns and the gate rises at the zero crossing.
* Case a: 10 ns pulse, AC rises at 0.19 V/ns 0.5 ns after the gate falls.
* Case b: early turn-off after 6 ns, body diode at -0.15 V for 8 ns.
* Case c: 1.5 ns pulse, shorter than the guard, body diode for 8 ns.
* Case d: late turn-off, AC flies up at 1 V/ns as the gate falls.
* Case e: no pulse, AC parked at VCTL/2 as with the coil idle.
* ---------------------------------------------------------------------------
.param vhigh={vctl+0.3}
.param slew=0.19e9
.param tfall={(vhigh+0.1)/slew}
.param tzero={vhigh/slew}
.param trise={(vhigh+0.15)/slew}
.param ta=10e-9
.param tza={ta+tzero}
.param tb={ta+70e-9}
.param tzb={tb+tzero}
.param tc={tb+70e-9}
.param tzc={tc+tzero}
.param td={tc+70e-9}
.param tzd={td+tzero}
.param te={td+60e-9}
.param tend={te+40e-9}

* ---------------------------------------------------------------------------
* Supply, gate and drain
* ---------------------------------------------------------------------------
Vsupply supply 0 {vctl}
Rsupply supply vctl 1
Vmeter vctl vctl_seq 0

Vgate gate_source 0 pwl(0 0
+ {tza-0.25e-9} 0 {tza+0.25e-9} {vctl} {tza+9.75e-9} {vctl} {tza+10.25e-9} 0
+ {tzb-0.25e-9} 0 {tzb+0.25e-9} {vctl} {tzb+5.75e-9} {vctl} {tzb+6.25e-9} 0
+ {tzc-0.25e-9} 0 {tzc+0.25e-9} {vctl} {tzc+1.25e-9} {vctl} {tzc+1.75e-9} 0
+ {tzd-0.25e-9} 0 {tzd+0.25e-9} {vctl} {tzd+9.75e-9} {vctl} {tzd+10.25e-9} 0)
Rgate gate_source gate 10
Vgate_meter gate gate_cell 0
* power NMOS gate
Cgate gate 0 1p

Vac ac_source 0 pwl(0 {vhigh}
+ {ta} {vhigh} {ta+tfall} -0.1 {tza+10.5e-9} -0.1 {tza+10.5e-9+tfall} {vhigh}
+ {tb} {vhigh} {tb+tfall} -0.1 {tzb+6e-9} -0.1 {tzb+6.2e-9} -0.15 {tzb+14e-9} -0.15 {tzb+14e-9+trise} {vhigh}
+ {tc} {vhigh} {tc+tfall} -0.1 {tzc+1.5e-9} -0.1 {tzc+1.7e-9} -0.15 {tzc+9.5e-9} -0.15 {tzc+9.5e-9+trise} {vhigh}
+ {td} {vhigh} {td+tfall} -0.1 {tzd+10e-9} -0.1 {tzd+10e-9+(vhigh+0.1)/1e9} {vhigh}
+ {te} {vhigh} {te+10e-9} {vctl/2})
Rac ac_source ac 5
Vac_meter ac ac_cell 0

* ---------------------------------------------------------------------------
* Device under test and its loads
* ---------------------------------------------------------------------------
Xsequencer gate_cell ac_cell short_on short_off lockb vctl_seq 0 offset_sequencer

* ladders at their operating points, code 5
Ion_bias vctl inn 10u
Xladder_on inn 0 vctl 0 vctl short_on offset_ladder_on
Ioff_bias vctl inp 10u
Xladder_off inp 0 vctl 0 vctl short_off 0 offset_ladder_off
* NAND3 input of the gate driver
Clockb lockb 0 9f
* wire load estimate
Cshort_on short_on 0 10f
Cshort_off short_off 0 10f
Clockb_wire lockb 0 10f
Cgate_wire gate 0 10f
Cac_wire ac 0 10f

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.csparam tza={tza} ta={ta} tc={tc} td={td} te={te} tend={tend} tfall={tfall}
.control
set num_threads=1
save v(gate) v(ac) v(short_on) v(short_off) v(lockb) i(Vmeter) i(Vgate_meter) i(Vac_meter)
tran 10p $&tend

let vc = @Vsupply[dc]
let half = vc/2
let low = 0.3
let high = vc-0.3
let names = 0
let failed = 0

* timing of the normal pulse
let t_on_guard = -1
let t_on_break = -1
let lock_delay = -1
let lock_release = -1
let t_off_break = -1
let t_unlock = -1
meas tran t_on_guard trig v(gate) val=$&half rise=1 targ v(short_on) val=$&half rise=1
meas tran t_on_break trig v(short_on) val=$&half rise=1 targ v(short_off) val=$&half fall=1
meas tran lock_delay trig v(gate) val=$&half fall=1 targ v(lockb) val=$&half fall=1
meas tran lock_release trig v(ac) val=$&half rise=1 targ v(lockb) val=$&half rise=1
meas tran t_off_break trig v(short_off) val=$&half rise=1 targ v(short_on) val=$&half fall=1
meas tran t_unlock trig v(short_on) val=$&half fall=1 targ v(lockb) val=$&half rise=1
if t_on_guard < 0 or t_on_break < 0 or lock_delay < 0
  let failed = failed + 1
end
if t_off_break < 0 or t_unlock < 0
  let failed = failed + 1
end
if lock_release < -5n
  let failed = failed + 1
end

* comparator free with no offset
let free = (v(short_on) gt half) * (v(short_off) gt half) * (v(lockb) gt half) * (v(gate) lt half)
let free_zero_offset = -1
meas tran free_zero_offset integ free from=0 to=$&tend
if free_zero_offset < 0
  let failed = failed + 1
end

* early turn-off: lock held until AC has risen
let gate_fall_b = -1
let ac_rise_b = -1
let lockb_rise_b = -1
let lockb_peak_b = -1
meas tran gate_fall_b when v(gate)=$&half fall=2
meas tran ac_rise_b when v(ac)=$&half rise=2
meas tran lockb_rise_b when v(lockb)=$&half rise=2
let from_b = gate_fall_b + 1n
meas tran lockb_peak_b max v(lockb) from=$&from_b to=$&ac_rise_b
let guard_b = -1
meas tran guard_b trig v(gate) val=$&half rise=2 targ v(short_on) val=$&half rise=2
if gate_fall_b < 0 or ac_rise_b < 0 or lockb_rise_b < 0 or lockb_peak_b < 0 or guard_b < 0
  let failed = failed + 1
end
let early_lock_ok = (lockb_peak_b lt low) * (lockb_rise_b gt ac_rise_b)

* short pulse: no SHORT_ON glitch, lock held until AC has risen, ends idle
let gate_fall_c = -1
let ac_rise_c = -1
let lockb_rise_c = -1
let lockb_peak_c = -1
let short_on_peak_c = -1
meas tran gate_fall_c when v(gate)=$&half fall=3
meas tran ac_rise_c when v(ac)=$&half rise=3
meas tran lockb_rise_c when v(lockb)=$&half rise=3
let from_c = gate_fall_c + 1n
meas tran lockb_peak_c max v(lockb) from=$&from_c to=$&ac_rise_c
meas tran short_on_peak_c max v(short_on) from=$&tc to=$&td
let short_on_end_c = -1
let short_off_end_c = -1
let lockb_end_c = -1
meas tran short_on_end_c find v(short_on) at=$&td
meas tran short_off_end_c find v(short_off) at=$&td
meas tran lockb_end_c find v(lockb) at=$&td
if gate_fall_c < 0 or ac_rise_c < 0 or lockb_rise_c < 0 or lockb_peak_c < 0 or short_on_peak_c < 0
  let failed = failed + 1
end
if short_on_end_c < 0 or short_off_end_c < 0 or lockb_end_c < 0
  let failed = failed + 1
end
let early_lock_ok = early_lock_ok * (lockb_peak_c lt low) * (lockb_rise_c gt ac_rise_c)
let short_pulse_ok = (short_on_peak_c lt low) * (short_on_end_c lt low) * (short_off_end_c gt high) * (lockb_end_c gt high)

* late turn-off: minimum lock
let lock_minimum = -1
meas tran lock_minimum trig v(gate) val=$&half fall=4 targ v(lockb) val=$&half rise=4
if lock_minimum < 0
  let failed = failed + 1
end

* loads and idle current
let gate_charge = -1
let ac_charge = 1
let idle_current = -1
let idle_current_ac_mid = -1
let from_gate = tza-1n
let to_gate = tza+1.5n
let from_ac = ta-1n
let to_ac = ta+tfall+1n
meas tran gate_charge integ i(Vgate_meter) from=$&from_gate to=$&to_gate
meas tran ac_charge integ i(Vac_meter) from=$&from_ac to=$&to_ac
meas tran idle_current avg i(Vmeter) from=2n to=9n
let from_mid = te+20n
meas tran idle_current_ac_mid avg i(Vmeter) from=$&from_mid to=$&tend
if gate_charge < 0 or ac_charge > 0 or idle_current < -1u or idle_current_ac_mid < -1u
  let failed = failed + 1
end

let t_on_guard_ns = t_on_guard*1e9
let t_on_break_ns = t_on_break*1e9
let lock_delay_ns = lock_delay*1e9
let lock_release_ns = lock_release*1e9
let t_off_break_ns = t_off_break*1e9
let t_unlock_ns = t_unlock*1e9
let lock_minimum_ns = lock_minimum*1e9
let free_zero_offset_ns = free_zero_offset*1e9
let gate_load_ff = gate_charge/vc*1e15
let ac_load_ff = -ac_charge/(vc+0.4)*1e15
let idle_current_ua = idle_current*1e6
let idle_current_ac_mid_ua = idle_current_ac_mid*1e6
let failed_measures = failed
print t_on_guard_ns t_on_break_ns lock_delay_ns lock_release_ns
print t_off_break_ns t_unlock_ns lock_minimum_ns free_zero_offset_ns
print early_lock_ok short_pulse_ok gate_load_ff ac_load_ff
print idle_current_ua idle_current_ac_mid_ua failed_measures
.endc
.end
