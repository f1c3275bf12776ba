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

* With cal=0 the codes are fixed at code_on and code_off from 10 ns on, and
* rect_cal still runs beside them.
.subckt cal_logic PD RST_N RECAL GATE_A GATE_B SIGN_A SIGN_B
+ CODE_ON0 CODE_ON1 CODE_ON2 CODE_OFF0 CODE_OFF1 CODE_OFF2 CAL_BUSY
+ params: vdd=1.8 cal=1 code_on=4 code_off=4

* logic
ain      [PD RST_N RECAL GATE_A GATE_B SIGN_A SIGN_B]
+        [d_pd d_rst_n d_recal d_gate_a d_gate_b d_sign_a d_sign_b] to_logic
acal     [d_pd d_rst_n d_recal d_gate_a d_gate_b d_sign_a d_sign_b]
+        [d_on2 d_on1 d_on0 d_off2 d_off1 d_off0 d_busy] rect_cal_logic
aout     [d_on2 d_on1 d_on0 d_off2 d_off1 d_off0 d_busy]
+        [on2_l on1_l on0_l off2_l off1_l off0_l CAL_BUSY] to_analog

* fixed codes
von0     on0_f  0 pwl(0 0 10n 0 11n {vdd*(code_on-2*floor(code_on/2))})
von1     on1_f  0 pwl(0 0 10n 0 11n {vdd*(floor(code_on/2)-2*floor(code_on/4))})
von2     on2_f  0 pwl(0 0 10n 0 11n {vdd*floor(code_on/4)})
voff0    off0_f 0 pwl(0 0 10n 0 11n {vdd*(code_off-2*floor(code_off/2))})
voff1    off1_f 0 pwl(0 0 10n 0 11n {vdd*(floor(code_off/2)-2*floor(code_off/4))})
voff2    off2_f 0 pwl(0 0 10n 0 11n {vdd*floor(code_off/4)})

* choice of source, then 2 kOhm into the macro
* The weights stay inside the quoted expression, because numparam pastes
* a braced term such as {1-cal} into a B-source without parentheses.
bon0     on0_s  0 v='cal*v(on0_l)+(1-cal)*v(on0_f)'
bon1     on1_s  0 v='cal*v(on1_l)+(1-cal)*v(on1_f)'
bon2     on2_s  0 v='cal*v(on2_l)+(1-cal)*v(on2_f)'
boff0    off0_s 0 v='cal*v(off0_l)+(1-cal)*v(off0_f)'
boff1    off1_s 0 v='cal*v(off1_l)+(1-cal)*v(off1_f)'
boff2    off2_s 0 v='cal*v(off2_l)+(1-cal)*v(off2_f)'
ron0     on0_s  CODE_ON0  2k
ron1     on1_s  CODE_ON1  2k
ron2     on2_s  CODE_ON2  2k
roff0    off0_s CODE_OFF0 2k
roff1    off1_s CODE_OFF1 2k
roff2    off2_s CODE_OFF2 2k
.ends cal_logic
