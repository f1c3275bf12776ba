* ============================================================================
* pirogue_rect_model.spice  the macro's ports on the Verilog-A model
* ============================================================================

* The model card rect_model is written by the model fit of each run. The
* switch gates come out on two extra pins, which a probe cell names gate,
* so that a bench reads xdut.xa.gate on the model as on the transistors.
.subckt pirogue_rect AC1 AC2 VRECT VCTL VDD GND PGND_A PGND_B PD CAL_BUSY
+ CODE_ON_A0 CODE_ON_A1 CODE_ON_A2 CODE_OFF_A0 CODE_OFF_A1 CODE_OFF_A2
+ CODE_ON_B0 CODE_ON_B1 CODE_ON_B2 CODE_OFF_B0 CODE_OFF_B1 CODE_OFF_B2 GATE_A GATE_B SIGN_A SIGN_B
nmodel   AC1 AC2 VRECT VCTL VDD GND PGND_A PGND_B PD CAL_BUSY
+        CODE_ON_A0 CODE_ON_A1 CODE_ON_A2 CODE_OFF_A0 CODE_OFF_A1 CODE_OFF_A2
+        CODE_ON_B0 CODE_ON_B1 CODE_ON_B2 CODE_OFF_B0 CODE_OFF_B1 CODE_OFF_B2 GATE_A GATE_B SIGN_A SIGN_B
+        switch_a switch_b rect_model
xa       switch_a switch_probe
xb       switch_b switch_probe
.ends pirogue_rect

.subckt switch_probe SWITCH
vgate    SWITCH gate 0
.ends switch_probe
