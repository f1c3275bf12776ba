comparator offset and noise testbench
* ============================================================================
* comparator_offset.sp  static turn-off trip, its step, input noise
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/comparator.spice
.include ../build/xschem/offset_ladder_on.spice
.include ../build/xschem/offset_ladder_off.spice

* control supply follows VRECT, about 0.87 of the input peak
.param vpk=3.0 vctl={0.87*vpk} code_off=4
.param off_bit0={code_off - 2*floor(code_off/2)} off_bit1={floor(code_off/2) - 2*floor(code_off/4)}
.param off_bit2={floor(code_off/4)}

* ---------------------------------------------------------------------------
* Supplies, bias stand-in and controls
* ---------------------------------------------------------------------------
Vsupply vctl 0 {vctl}
Ibias vbp 0 10u
Xbias vbp vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vpd pd 0 0

* off phase: on ladder shorted, off ladder in
Vshort_on short_on 0 {vctl}
Vshort_off short_off 0 0
Von on_bypass 0 {vctl}
Von0 on0 0 {vctl}
Von1 on1 0 {vctl}
Von2 on2 0 {vctl}
Voff0 off0 0 {vctl*(1-off_bit0)}
Voff1 off1 0 {vctl*(1-off_bit1)}
Voff2 off2 0 {vctl*(1-off_bit2)}

* drain near zero through the switch's on-resistance
Vdrain drain_source 0 dc 0 ac 1
Rdrain drain_source ac 10

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
Xladder_off inp ac off0 off1 off2 short_off 0 offset_ladder_off
Xladder_on inn 0 on0 on1 on2 short_on offset_ladder_on
Xcomparator inp inn ac out vbp pd vctl 0 comparator
Cout out 0 15f

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
* The trip is the drain voltage at which the output crosses half the supply
* in a slow DC sweep. The on trip at code 4 is also given in steps of the on
* ladder (the trip at code 4 over the move from code 4 to code 5), so that its
* spread over seeds reads directly against the trim step. The noise is an estimate: ngspice has no periodic
* noise analysis, so the output noise of the gain node at the trip point,
* integrated to 1 GHz, is referred to the drain by the low-frequency gain.
.control
set num_threads=1
let half = @Vsupply[dc] / 2
set level = "$&half"

* trip at the code
* Vectors do not outlive their plot, so values cross analyses as strings.
dc Vdrain -0.2 0.4 0.2m
meas dc trip find v(ac) when v(out)=$level
let trip_now = trip
let trip_now_mv = trip * 1000
set trip_text = "$&trip_now"
set trip_mv_text = "$&trip_now_mv"

* noise at the trip
alter Vdrain dc = $trip_text
ac dec 1 1k 1k
let gain = abs(v(xcomparator.y))
set gain_text = "$&gain"
noise v(xcomparator.y) Vdrain dec 20 1k 1g
setplot noise2
let noise_mv = sqrt(onoise_total^2) / $gain_text * 1000
set noise_text = "$&noise_mv"
echo "comparator_noise_mv_rms = $noise_text"
echo "trip_mv = $trip_mv_text"

* on trip at codes 4 and 5: on ladder in, off ladder shorted
let supply = @Vsupply[dc]
alter Vshort_on dc = 0
alter Vshort_off dc = $&supply
alter Von0 dc = $&supply
alter Von1 dc = $&supply
alter Von2 dc = 0
dc Vdrain 0 1.6 0.5m
meas dc on_trip4 find v(ac) when v(out)=$level
let on4_mv = on_trip4*1000
set on4_text = "$&on4_mv"
alter Von0 dc = 0
dc Vdrain 0 1.6 0.5m
meas dc on_trip5 find v(ac) when v(out)=$level
let on5_mv = on_trip5*1000
let on_step_mv = on5_mv - $on4_text
let on_trip_steps = $on4_text / on_step_mv
echo "on_trip_code4_mv = $on4_text"
echo "on_step_code4_mv = $&on_step_mv"
echo "on_trip_steps = $&on_trip_steps"
.endc
.end
