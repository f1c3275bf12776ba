* ============================================================================
* pirogue_rect.spice  active rectifier macro, both halves and shared blocks
* ============================================================================

.include rect_half.spice
.include ../build/xschem/power_pmos.spice
.include ../build/xschem/power_nmos.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/offset_ladder_on.spice
.include ../build/xschem/offset_ladder_off.spice
.include ../build/xschem/offset_sequencer.spice
.include ../build/xschem/gate_driver.spice
.include ../build/xschem/sign_detector.spice
.include ../build/xschem/sample_delay.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/level_up.spice
.include ../build/xschem/level_up_set.spice
.include ../build/xschem/level_down.spice

.subckt pirogue_rect AC1 AC2 VRECT VCTL VDD GND PGND_A PGND_B PD
+ CODE_ON0 CODE_ON1 CODE_ON2 CODE_OFF0 CODE_OFF1 CODE_OFF2 GATE_A GATE_B SIGN_A SIGN_B

* passive path
xpmos    AC1 AC2 VRECT power_pmos

* shifters to the control supply
* With VDD absent the latches read enabled and code 4.
xup_pd   PD       pd_h     pd_hb     VDD VCTL GND level_up
xup_on0  CODE_ON0 on0_h    on0_hb    VDD VCTL GND level_up
xup_on1  CODE_ON1 on1_h    on1_hb    VDD VCTL GND level_up
xup_on2  CODE_ON2 on2_h    on2_hb    VDD VCTL GND level_up_set
xup_off0 CODE_OFF0 off0_h  off0_hb   VDD VCTL GND level_up
xup_off1 CODE_OFF1 off1_h  off1_hb   VDD VCTL GND level_up
xup_off2 CODE_OFF2 off2_h  off2_hb   VDD VCTL GND level_up_set

* bias
xbias    pd_h vbp vbn bias_ok VCTL GND bias

* halves
* A segment is bypassed while its code bit is low.
* The sign path is enabled whenever the macro is, until its own enable
* pin is added.
xa AC1 PGND_A GATE_A SIGN_A on0_hb on1_hb on2_hb off0_hb off1_hb off2_hb vbp pd_h bias_ok pd_hb VCTL VDD GND rect_half
xb AC2 PGND_B GATE_B SIGN_B on0_hb on1_hb on2_hb off0_hb off1_hb off2_hb vbp pd_h bias_ok pd_hb VCTL VDD GND rect_half

* wire load estimates
cw_vbp   vbp   GND 100f
cw_ok    bias_ok GND 10f
.ends pirogue_rect
