* ============================================================================
* cal_logic.spice  rect_cal through d_cosim, or fixed codes, into the macro
* ============================================================================

* rect_cal runs in Icarus from the image that make builds. signoff links
* the image into each run folder, because ngspice lowers the case of the
* path in sim_args.
.model rect_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/rect_cal_cosim.vvp"] delay=300p

* Each bridge and gate delay is set, since XSPICE defaults them to 1 ns.
.model to_logic  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* With cal=0 the codes are fixed from 10 ns on, code_on and code_off on
* half A, code_on_b and code_off_b on half B, and rect_cal still runs
* beside them. A negative code of half B takes half A's.
* CAL_BUSY comes from rect_cal unless busy is 0 or 1, which holds it low or
* high from 10 ns on, so that a fixed-code run can stand for the state
* after a search whatever the length of the run.
.subckt cal_logic PD RST_N RECAL GATE_A GATE_B SIGN_A SIGN_B
+ CODE_ON_A0 CODE_ON_A1 CODE_ON_A2 CODE_OFF_A0 CODE_OFF_A1 CODE_OFF_A2
+ CODE_ON_B0 CODE_ON_B1 CODE_ON_B2 CODE_OFF_B0 CODE_OFF_B1 CODE_OFF_B2 CAL_BUSY
+ params: vdd=1.8 cal=1 code_on=4 code_off=4 code_on_b=-1 code_off_b=-1 busy=-1

.param on_b={code_on_b < 0 ? code_on : code_on_b}
.param off_b={code_off_b < 0 ? code_off : code_off_b}
.param busy_held={busy < 0 ? 0 : 1}
.param busy_level={busy < 0 ? 0 : busy*vdd}

* logic
ain      [PD RST_N RECAL GATE_A GATE_B SIGN_A SIGN_B]
+        [d_pd d_rst_n d_recal d_gate_a d_gate_b d_sign_a d_sign_b] to_logic
acal     [d_pd d_rst_n d_recal d_gate_a d_gate_b d_sign_a d_sign_b]
+        [d_on_a2 d_on_a1 d_on_a0 d_off_a2 d_off_a1 d_off_a0
+         d_on_b2 d_on_b1 d_on_b0 d_off_b2 d_off_b1 d_off_b0 d_busy] rect_cal_logic
aout     [d_on_a2 d_on_a1 d_on_a0 d_off_a2 d_off_a1 d_off_a0
+         d_on_b2 d_on_b1 d_on_b0 d_off_b2 d_off_b1 d_off_b0 d_busy]
+        [on_a2_l on_a1_l on_a0_l off_a2_l off_a1_l off_a0_l
+         on_b2_l on_b1_l on_b0_l off_b2_l off_b1_l off_b0_l busy_l] to_analog

* fixed codes
von_a0   on_a0_f  0 pwl(0 0 10n 0 11n {vdd*(code_on-2*floor(code_on/2))})
von_a1   on_a1_f  0 pwl(0 0 10n 0 11n {vdd*(floor(code_on/2)-2*floor(code_on/4))})
von_a2   on_a2_f  0 pwl(0 0 10n 0 11n {vdd*floor(code_on/4)})
voff_a0  off_a0_f 0 pwl(0 0 10n 0 11n {vdd*(code_off-2*floor(code_off/2))})
voff_a1  off_a1_f 0 pwl(0 0 10n 0 11n {vdd*(floor(code_off/2)-2*floor(code_off/4))})
voff_a2  off_a2_f 0 pwl(0 0 10n 0 11n {vdd*floor(code_off/4)})
von_b0   on_b0_f  0 pwl(0 0 10n 0 11n {vdd*(on_b-2*floor(on_b/2))})
von_b1   on_b1_f  0 pwl(0 0 10n 0 11n {vdd*(floor(on_b/2)-2*floor(on_b/4))})
von_b2   on_b2_f  0 pwl(0 0 10n 0 11n {vdd*floor(on_b/4)})
voff_b0  off_b0_f 0 pwl(0 0 10n 0 11n {vdd*(off_b-2*floor(off_b/2))})
voff_b1  off_b1_f 0 pwl(0 0 10n 0 11n {vdd*(floor(off_b/2)-2*floor(off_b/4))})
voff_b2  off_b2_f 0 pwl(0 0 10n 0 11n {vdd*floor(off_b/4)})
vbusy    busy_f   0 pwl(0 0 10n 0 11n {busy_level})

* choice of source, then 2 kOhm into the macro
* The weights stay inside the quoted expression, because numparam pastes
* a braced term such as {1-cal} into a B-source without parentheses.
bon_a0   on_a0_s  0 v='cal*v(on_a0_l)+(1-cal)*v(on_a0_f)'
bon_a1   on_a1_s  0 v='cal*v(on_a1_l)+(1-cal)*v(on_a1_f)'
bon_a2   on_a2_s  0 v='cal*v(on_a2_l)+(1-cal)*v(on_a2_f)'
boff_a0  off_a0_s 0 v='cal*v(off_a0_l)+(1-cal)*v(off_a0_f)'
boff_a1  off_a1_s 0 v='cal*v(off_a1_l)+(1-cal)*v(off_a1_f)'
boff_a2  off_a2_s 0 v='cal*v(off_a2_l)+(1-cal)*v(off_a2_f)'
bon_b0   on_b0_s  0 v='cal*v(on_b0_l)+(1-cal)*v(on_b0_f)'
bon_b1   on_b1_s  0 v='cal*v(on_b1_l)+(1-cal)*v(on_b1_f)'
bon_b2   on_b2_s  0 v='cal*v(on_b2_l)+(1-cal)*v(on_b2_f)'
boff_b0  off_b0_s 0 v='cal*v(off_b0_l)+(1-cal)*v(off_b0_f)'
boff_b1  off_b1_s 0 v='cal*v(off_b1_l)+(1-cal)*v(off_b1_f)'
boff_b2  off_b2_s 0 v='cal*v(off_b2_l)+(1-cal)*v(off_b2_f)'
ron_a0   on_a0_s  CODE_ON_A0  2k
ron_a1   on_a1_s  CODE_ON_A1  2k
ron_a2   on_a2_s  CODE_ON_A2  2k
roff_a0  off_a0_s CODE_OFF_A0 2k
roff_a1  off_a1_s CODE_OFF_A1 2k
roff_a2  off_a2_s CODE_OFF_A2 2k
ron_b0   on_b0_s  CODE_ON_B0  2k
ron_b1   on_b1_s  CODE_ON_B1  2k
ron_b2   on_b2_s  CODE_ON_B2  2k
roff_b0  off_b0_s CODE_OFF_B0 2k
roff_b1  off_b1_s CODE_OFF_B1 2k
roff_b2  off_b2_s CODE_OFF_B2 2k
bbusy    busy_s   0 v='(1-busy_held)*v(busy_l)+busy_held*v(busy_f)'
rbusy    busy_s   CAL_BUSY    2k
.ends cal_logic
