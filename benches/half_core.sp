half_core turn-on testbench
* ============================================================================
* half_core.sp  turn-on delay of the drawn half core on a drain ramp
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/half_core.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/offset_ladder_on.spice
.include ../build/xschem/offset_ladder_off.spice
.include ../build/xschem/gate_driver.spice
.include ../build/xschem/power_nmos.spice
.options method=gear

* control supply follows VRECT, about 0.87 of the input peak
.param vpk=3.0
.param vctl={0.87*vpk} code_on=4
.param on_bit0={code_on - 2*floor(code_on/2)} on_bit1={floor(code_on/2) - 2*floor(code_on/4)}
.param on_bit2={floor(code_on/4) - 2*floor(code_on/8)}

* ---------------------------------------------------------------------------
* Supplies and bias stand-in at the bias cell's nominal 10 uA
* ---------------------------------------------------------------------------
Vsupply supply 0 {vctl}
Rsupply supply vctl 1
Ibias vbp 0 10u
Xbias vbp vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0

* ---------------------------------------------------------------------------
* Drain: falls through zero twice at the slope of the rect bench's terminal
* there (the input peak times 2 pi 13.56 MHz), the on offset in at the first
* fall and shorted at the second
* ---------------------------------------------------------------------------
.param slope={vpk*6.2832*13.56meg} tfall={2.1/slope}
Vdrain drain_source 0 pwl(0 2.0 20n 2.0 {20n+tfall} -0.1 40n -0.1 45n 2.0 60n 2.0 {60n+tfall} -0.1 80n -0.1)
Rdrain drain_source ac 10
Cdrain ac 0 1p

Vshort_on short_on_source 0 pwl(0 0 50n 0 51n {vctl})
Rshort_on short_on_source short_on 2k
Vshort_off short_off_source 0 {vctl}
Rshort_off short_off_source short_off 2k
Vlockb lockb_source 0 {vctl}
Rlockb lockb_source lockb 2k
Ven en_source 0 {vctl}
Ren en_source en 2k
Vpd pd_source 0 0
Rpd pd_source pd 2k

* codes: a high BYk bypasses segment k; the off ladder is shorted throughout
Von0 on0_source 0 {vctl*(1-on_bit0)}
Von1 on1_source 0 {vctl*(1-on_bit1)}
Von2 on2_source 0 {vctl*(1-on_bit2)}
Ron0 on0_source on0 2k
Ron1 on1_source on1 2k
Ron2 on2_source on2 2k
Voff off_source 0 0
Roff0 off_source off0 2k
Roff1 off_source off1 2k
Roff2 off_source off2 2k

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
Xcore ac 0 gate on0 on1 on2 off0 off1 off2 short_on short_off lockb en vbp pd vctl 0 half_core

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(ac) v(gate)
tran 10p 80n 0 50p
let half = v(gate)[0]*0 + @Vsupply[dc]/2
meas tran turn_on trig v(ac) val=0 fall=1 td=20n targ v(gate) val=$&half rise=1 td=20n
meas tran raw_delay trig v(ac) val=0 fall=1 td=60n targ v(gate) val=$&half rise=1 td=60n
meas tran gate_idle max v(gate) from=10n to=20n
let turn_on_ns = turn_on*1e9
let raw_delay_ns = raw_delay*1e9
let gate_idle_v = gate_idle
print turn_on_ns raw_delay_ns gate_idle_v
.endc
.end
