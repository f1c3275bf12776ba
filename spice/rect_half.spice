* ============================================================================
* rect_half.spice  one switched half of the active rectifier
* ============================================================================

.subckt rect_half AC PGND GATE_L SIGN_L ON_BY0 ON_BY1 ON_BY2 OFF_BY0 OFF_BY1 OFF_BY2
+ VBP PD EN SENSE_EN VCTL VDD GND

* comparator, offset ladders, driver and switch, drawn as one cell
xcore    AC PGND gate ON_BY0 ON_BY1 ON_BY2 OFF_BY0 OFF_BY1 OFF_BY2 short_on short_off
+        lockb EN VBP PD VCTL GND half_core

* offset sequencer
xseq     gate AC short_on short_off lockb VCTL GND offset_sequencer

* sign path to the calibration logic
* SENSE_EN low turns the detector and the sample delay off and holds
* GATE_L and SIGN_L low.
xsign    AC sign VBP PD SENSE_EN VCTL GND sign_detector
xdelay   gate gate_delayed VBP PD SENSE_EN VCTL GND sample_delay
xgate_l  gate_delayed GATE_L VDD GND level_down
xsign_l  sign SIGN_L VDD GND level_down

* wire load estimates outside half_core
* AC keeps the run to the PMOS pair, the sign detector and the sequencer, gate the run
* to the sequencer and the sample delay. Wiring inside half_core comes from its extraction.
cw_ac    AC   GND 100f
cw_gate  gate GND 30f
cw_sign  sign GND 6f
.ends rect_half
