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

.subckt pirogue_rect AC1 AC2 VRECT VCTL VDD GND PGND_A PGND_B PD CAL_BUSY
+ CODE_ON_A0 CODE_ON_A1 CODE_ON_A2 CODE_OFF_A0 CODE_OFF_A1 CODE_OFF_A2
+ CODE_ON_B0 CODE_ON_B1 CODE_ON_B2 CODE_OFF_B0 CODE_OFF_B1 CODE_OFF_B2 GATE_A GATE_B SIGN_A SIGN_B

* passive path
xpmos      AC1 AC2 VRECT power_pmos

* shifters to the control supply
* With VDD absent the latches read enabled, every code 4 and CAL_BUSY low.
xup_pd     PD          pd_h      pd_hb      VDD VCTL GND level_up
xup_busy   CAL_BUSY    busy_h    busy_hb    VDD VCTL GND level_up
xup_on_a0  CODE_ON_A0  on_a0_h   on_a0_hb   VDD VCTL GND level_up
xup_on_a1  CODE_ON_A1  on_a1_h   on_a1_hb   VDD VCTL GND level_up
xup_on_a2  CODE_ON_A2  on_a2_h   on_a2_hb   VDD VCTL GND level_up_set
xup_off_a0 CODE_OFF_A0 off_a0_h  off_a0_hb  VDD VCTL GND level_up
xup_off_a1 CODE_OFF_A1 off_a1_h  off_a1_hb  VDD VCTL GND level_up
xup_off_a2 CODE_OFF_A2 off_a2_h  off_a2_hb  VDD VCTL GND level_up_set
xup_on_b0  CODE_ON_B0  on_b0_h   on_b0_hb   VDD VCTL GND level_up
xup_on_b1  CODE_ON_B1  on_b1_h   on_b1_hb   VDD VCTL GND level_up
xup_on_b2  CODE_ON_B2  on_b2_h   on_b2_hb   VDD VCTL GND level_up_set
xup_off_b0 CODE_OFF_B0 off_b0_h  off_b0_hb  VDD VCTL GND level_up
xup_off_b1 CODE_OFF_B1 off_b1_h  off_b1_hb  VDD VCTL GND level_up
xup_off_b2 CODE_OFF_B2 off_b2_h  off_b2_hb  VDD VCTL GND level_up_set

* bias
xbias      pd_h vbp vbn bias_ok VCTL GND bias

* halves, each on its own codes
* A segment is bypassed while its code bit is low.
xa AC1 PGND_A GATE_A SIGN_A on_a0_hb on_a1_hb on_a2_hb off_a0_hb off_a1_hb off_a2_hb
+  vbp pd_h bias_ok busy_h VCTL VDD GND rect_half
xb AC2 PGND_B GATE_B SIGN_B on_b0_hb on_b1_hb on_b2_hb off_b0_hb off_b1_hb off_b2_hb
+  vbp pd_h bias_ok busy_h VCTL VDD GND rect_half

* wire load estimates
cw_vbp   vbp   GND 100f
cw_ok    bias_ok GND 10f
.ends pirogue_rect
