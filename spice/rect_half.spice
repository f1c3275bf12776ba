* ============================================================================
* rect_half.spice  one switched half of the active rectifier
* ============================================================================

.subckt rect_half AC PGND GATE_L SIGN_L ON_BY0 ON_BY1 ON_BY2 OFF_BY0 OFF_BY1 OFF_BY2
+ VBP PD EN VCTL VDD GND

* offset ladders
xon      inn  GND ON_BY0  ON_BY1  ON_BY2  short_on  offset_ladder_on
xoff     inp  AC  OFF_BY0 OFF_BY1 OFF_BY2 short_off GND offset_ladder_off

* comparator, sequencer and driver
xcomp    inp inn AC cmp VBP PD VCTL GND comparator
xseq     gate AC short_on short_off lockb VCTL GND offset_sequencer
xdrv     cmp EN lockb gate VCTL GND gate_driver
xswitch  AC gate PGND power_nmos

* sign path to the calibration logic
xsign    AC sign VBP PD VCTL GND sign_detector
xdelay   gate gate_delayed VBP PD VCTL GND sample_delay
xgate_l  gate_delayed GATE_L VDD GND level_down
xsign_l  sign SIGN_L VDD GND level_down

* wire load estimates
cw_ac    AC   GND 150f
cw_gate  gate GND 80f
cw_inp   inp  GND 8f
cw_inn   inn  GND 8f
cw_cmp   cmp  GND 6f
cw_sign  sign GND 6f
.ends rect_half
