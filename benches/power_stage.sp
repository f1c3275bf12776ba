* power_stage.sp
* ============================================================================
* power_stage.sp  on-resistance of the PMOS pair and NMOS switch
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/power_pmos.spice
.include ../build/xschem/power_nmos.spice

* control supply follows VRECT, about 0.87 of the input peak
.param vpk  = 3.0
.param vctl = {0.87*vpk}
.param iload = 10m

* PMOS pair, MP1 on with its gate VCTL below VRECT
Vrect  rect_src 0 {vctl}
Rrect  rect_src vrect 0.1
Vgate_p gate_p_src 0 0
Rgate_p gate_p_src ac2 2k
Ip     ac1 0 pwl(0 0 10n {iload})
Xpair  ac1 ac2 vrect power_pmos

* NMOS switch, gate at VCTL
Vgate_n gate_n_src 0 {vctl}
Rgate_n gate_n_src gate_n 2k
In     0 ac pwl(0 0 10n {iload})
Vpgnd  pgnd 0 0
Xswitch ac gate_n pgnd power_nmos

.control
set num_threads=1
save v(vrect) v(ac1) v(ac) i(vrect) i(vpgnd)
tran 0.5n 40n

* Currents are zero at the start, so each ratio is taken at 40 ns only.
let drop = v(vrect) - v(ac1)
meas tran drop_p find drop at=40n
meas tran drop_n find v(ac) at=40n
meas tran current_p find i(vrect) at=40n
meas tran current_n find i(vpgnd) at=40n
let rp_ohm = drop_p / (-current_p)
let rn_ohm = drop_n / current_n
let rpn_ohm = rp_ohm + rn_ohm
print rp_ohm rn_ohm rpn_ohm
.endc
.end
