model fit: switching delays of one half on drain ramps
* ============================================================================
* half_timing.sp  comparator, driver, sequence and sampling delays
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/rect_half.spice
.include ../../build/xschem/bias.spice
.include ../../build/extracted/half_core_merged.spice
.include ../../build/xschem/offset_sequencer.spice
.include ../../build/xschem/sign_detector.spice
.include ../../build/xschem/sample_delay.spice
.include ../../build/xschem/level_down.spice

* control supply at VRECT, 0.94 of the input peak as in the rect bench
.param vpk=3.0 vctl={0.94*vpk} vdd=1.8

* ---------------------------------------------------------------------------
* Supplies, bias cell and codes (4 and 4)
* ---------------------------------------------------------------------------
Vsupply supply 0 {vctl}
Rsupply supply vctl 1
Vmeter vctl vctl_cell 0
Vlogic vdd 0 {vdd}
Vpd pd 0 0
Xbias pd vbp vbn bias_ok vctl_cell 0 bias
Cvbp vbp 0 100f

* A high bypass input shorts its segment: code 4 sets bit 2 only.
Vby_low by_low 0 0
Vby_high by_high 0 {vctl}

* The sign path is timed, so it is enabled as during a search.
Vsense sense_en 0 {vctl}

* ---------------------------------------------------------------------------
* Drain: falls through zero at the rect bench's slope (the input peak times
* 2 pi 13.56 MHz). Through 10 Ohm the closed switch then holds it near a
* third of the source, which rises at 30 mV/ns a nanosecond after its
* floor, so that the drain climbs at about 10 mV/ns and meets the off trip
* soon after the off offset is in, as in the rect bench. The drain follows
* the source once the switch opens.
* ---------------------------------------------------------------------------
.param slope={vpk*6.2832*13.56meg} tfall={2.3/slope} trise={1.3/30e6}
Vdrain drain_source 0 pwl(0 2.0 30n 2.0 {30n+tfall} -0.3 {31n+tfall} -0.3 {31n+tfall+trise} 1.0
+ {33n+tfall+trise} 2.0 300n 2.0)
Rdrain drain_source ac 10

* ---------------------------------------------------------------------------
* Device under test, one half with its own sequencer and shifters
* ---------------------------------------------------------------------------
Xhalf ac 0 gate_l sign_l by_high by_high by_low by_high by_high by_low vbp pd bias_ok sense_en vctl_cell vdd 0
+ rect_half
Cgate_l gate_l 0 5f
Csign_l sign_l 0 5f

.control
set num_threads=1
save v(ac) v(xhalf.xcore.cmp) v(xhalf.gate) v(xhalf.short_on) v(xhalf.short_off) v(sign_l) v(gate_l) i(Vmeter)
tran 10p 150n 0 50p
let ac = v(ac)
let cmp = v(xhalf.xcore.cmp)
let gate = v(xhalf.gate)
let short_on = v(xhalf.short_on)
let short_off = v(xhalf.short_off)
let sign = v(sign_l)
let clock = v(gate_l)
let ictl = i(Vmeter)
set wr_singlescale
set wr_vecnames
wrdata half_timing.txt ac cmp gate short_on short_off sign clock ictl
.endc
.end
