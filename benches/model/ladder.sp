model fit: static trips of both offset ladders at every code
* ============================================================================
* ladder.sp  static comparator trips against the trim codes
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/bias.spice
.include ../../build/xschem/comparator.spice
.include ../../build/xschem/offset_ladder_on.spice
.include ../../build/xschem/offset_ladder_off.spice

* control supply at VRECT, 0.94 of the input peak as in the rect bench
.param vpk=3.0 vctl={0.94*vpk}

* ---------------------------------------------------------------------------
* Supply, bias cell and controls
* ---------------------------------------------------------------------------
Vsupply vctl 0 {vctl}
Vpd pd 0 0
Xbias pd vbp vbn bias_ok vctl 0 bias
* the other half's comparator and the sign detectors on VBP
Cvbp vbp 0 100f

* on phase to start: on ladder in, off ladder shorted
Vshort_on short_on 0 0
Vshort_off short_off 0 {vctl}
Von0 on0 0 0
Von1 on1 0 0
Von2 on2 0 0
Voff0 off0 0 0
Voff1 off1 0 0
Voff2 off2 0 0

* drain through the switch's on-resistance
Vdrain drain_source 0 0
Rdrain drain_source ac 10

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
Xladder_off inp ac off0 off1 off2 short_off 0 offset_ladder_off
Xladder_on inn 0 on0 on1 on2 short_on offset_ladder_on
Xcomparator inp inn ac out vbp pd vctl 0 comparator
Cout out 0 15f

* ---------------------------------------------------------------------------
* Trips: on codes with the off ladder shorted, then off codes with the on
* ladder shorted
* ---------------------------------------------------------------------------
* A high bypass input shorts its segment, so code k leaves its set bits low.
* Vectors do not outlive their plot, so values cross analyses as strings.
.control
set num_threads=1
let supply = @Vsupply[dc]
set supply = "$&supply"
let half = supply / 2
set level = "$&half"

op
let bias_ua = -@Vsupply[i] * 1e6
echo "control_current_ua = $&bias_ua"

foreach index 0 1 2 3 4 5 6 7
  let bypass0 = $supply*(1 - ($index - 2*floor($index/2)))
  let bypass1 = $supply*(1 - (floor($index/2) - 2*floor($index/4)))
  let bypass2 = $supply*(1 - floor($index/4))
  alter Von0 dc = $&bypass0
  alter Von1 dc = $&bypass1
  alter Von2 dc = $&bypass2
  dc Vdrain -0.1 2.0 2m
  meas dc trip find v(ac) when v(out)=$level
  let trip_mv = trip * 1000
  echo "on_trip_mv_$index = $&trip_mv"
end

alter Vshort_on dc = $supply
alter Vshort_off dc = 0
foreach index 0 1 2 3 4 5 6 7
  let bypass0 = $supply*(1 - ($index - 2*floor($index/2)))
  let bypass1 = $supply*(1 - (floor($index/2) - 2*floor($index/4)))
  let bypass2 = $supply*(1 - floor($index/4))
  alter Voff0 dc = $&bypass0
  alter Voff1 dc = $&bypass1
  alter Voff2 dc = $&bypass2
  dc Vdrain -0.3 0.1 0.5m
  meas dc trip find v(ac) when v(out)=$level
  let trip_mv = trip * 1000
  echo "off_trip_mv_$index = $&trip_mv"
end
.endc
.end
