model fit: on-resistances, thresholds and body diodes of the switches
* ============================================================================
* switches.sp  power NMOS and PMOS pair in conduction and off
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/power_pmos.spice
.include ../../build/xschem/power_nmos.spice

* control supply at VRECT, 0.94 of the input peak as in the rect bench
.param vpk=3.0 vctl={0.94*vpk}

* ---------------------------------------------------------------------------
* PMOS pair: MP1 from AC1 to VRECT with its gate AC2 below VRECT, and MP2
* held off with AC1 as its gate
* ---------------------------------------------------------------------------
Vrect vrect 0 {vctl}
Vgate_p ac2 0 0
Ip vrect ac1 0
Xpair ac1 ac2 vrect power_pmos

* ---------------------------------------------------------------------------
* NMOS switch from AC to its source
* ---------------------------------------------------------------------------
Vgate_n gate_n 0 {vctl}
In ac 0 0
Vpgnd pgnd 0 0
Xswitch ac gate_n pgnd power_nmos

* threshold probes, one finger of each device at its operating point
Vprobe_dn probe_dn 0 0.05
Vprobe_g  probe_g  0 1.5
Vprobe_s  probe_s  0 3.0
Vprobe_dp probe_dp 0 2.95
Xvth_n probe_dn probe_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xvth_p probe_dp probe_g probe_s probe_s sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* Each drop is taken at 10 mA, the middle of the conduction pulse, with
* the gate at the supply and at 0.6 of it. Each body diode is then read
* at 1 mA and 10 mA with its channel off.
.control
set num_threads=1
let supply = @Vrect[dc]
set supply = "$&supply"
let low = 0.6 * supply
set low = "$&low"

* channels
alter In dc = 10m
alter Ip dc = 10m
op
let rn_ohm_high = -v(ac) / 10m
let rp_ohm_high = (v(ac1) - v(vrect)) / 10m
let vth_n = abs(@m.xvth_n.msky130_fd_pr__nfet_g5v0d10v5[vth])
let vth_p = abs(@m.xvth_p.msky130_fd_pr__pfet_g5v0d10v5[vth])
echo "vth_n = $&vth_n"
echo "vth_p = $&vth_p"
let vgs_high = v(gate_n)
let vsg_high = v(ac1) - v(ac2)
echo "rn_ohm_high = $&rn_ohm_high"
echo "rp_ohm_high = $&rp_ohm_high"
echo "vgs_high = $&vgs_high"
echo "vsg_high = $&vsg_high"
alter Vgate_n dc = $low
alter Vgate_p dc = $supply - $low
op
let rn_ohm_low = -v(ac) / 10m
let rp_ohm_low = (v(ac1) - v(vrect)) / 10m
let vgs_low = v(gate_n)
let vsg_low = v(ac1) - v(ac2)
echo "rn_ohm_low = $&rn_ohm_low"
echo "rp_ohm_low = $&rp_ohm_low"
echo "vgs_low = $&vgs_low"
echo "vsg_low = $&vsg_low"

* body diodes
alter Vgate_n dc = 0
alter Vgate_p dc = $supply + 1
alter In dc = 1m
alter Ip dc = 1m
op
let vn_diode_1ma = -v(ac)
let vp_diode_1ma = v(ac1) - v(vrect)
echo "vn_diode_1ma = $&vn_diode_1ma"
echo "vp_diode_1ma = $&vp_diode_1ma"
alter In dc = 10m
alter Ip dc = 10m
op
let vn_diode_10ma = -v(ac)
let vp_diode_10ma = v(ac1) - v(vrect)
echo "vn_diode_10ma = $&vn_diode_10ma"
echo "vp_diode_10ma = $&vp_diode_10ma"
.endc
.end
