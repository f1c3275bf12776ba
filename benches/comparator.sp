comparator block testbench
* ============================================================================
* comparator.sp  comparator with both offset ladders, real slopes
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/comparator.spice
.include ../build/xschem/offset_ladder_on.spice
.include ../build/xschem/offset_ladder_off.spice
.options method=gear

* control supply follows VRECT, about 0.87 of the input peak
.param vpk=3.0
.param vctl={0.87*vpk} code_on=4 code_off=1
.param on_bit0={code_on - 2*floor(code_on/2)} on_bit1={floor(code_on/2) - 2*floor(code_on/4)}
.param on_bit2={floor(code_on/4) - 2*floor(code_on/8)}
.param off_bit0={code_off - 2*floor(code_off/2)} off_bit1={floor(code_off/2) - 2*floor(code_off/4)}
.param off_bit2={floor(code_off/4) - 2*floor(code_off/8)}
.param half={vctl/2}
.param ramp_top=2.0 ramp_start=20n ramp_rate=0.19e9
.csparam ramp_top={ramp_top} ramp_start={ramp_start} ramp_rate={ramp_rate}

* ---------------------------------------------------------------------------
* Supplies and bias stand-in
* ---------------------------------------------------------------------------
Vsupply supply 0 {vctl}
Rsupply supply vctl 1
Vmeter vctl vctl_cmp 0
* the bias block pulls VBP to VCTL in power-down
Ibias vbp 0 pwl(0 10u 130n 10u 131n 0)
Xbias vbp vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0
Vbias_off bias_off_source 0 pwl(0 {vctl} 130n {vctl} 131n 0)
Rbias_off bias_off_source bias_off 2k
Xbias_off vbp bias_off vctl vctl sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0

* ---------------------------------------------------------------------------
* Drain node: falls at 0.19 V/ns for turn-on, rises at 16 mV/ns for turn-off
* ---------------------------------------------------------------------------
* 0-20 ns idle, on offset in; 20-31 ns fall through zero (on trip)
* 35-36 ns on offset out, off offset in; 40-65 ns rise (off trip)
* 70 ns both out; 75-86 ns fall (ramp delay); 95-102 ns rise to +10 mV, hold (delay)
* 130 ns power-down; 135-146 ns fall with PD high
Vdrain drain_source 0 pwl(0 {ramp_top} {ramp_start} {ramp_top} {ramp_start+(ramp_top+0.1)/ramp_rate} -0.1 40n -0.1 65n 0.3 70n 2.0 75n 2.0 86.05n -0.1
+ 95n -0.1 101.875n 0.01 115n 0.01 125n 2.0 135n 2.0 146.05n -0.1 170n -0.1)
Rdrain drain_source ac 10
Cdrain ac 0 1p

Vshort_on short_on_source 0 pwl(0 0 35n 0 36n {vctl})
Rshort_on short_on_source short_on 2k
Vshort_off short_off_source 0 pwl(0 {vctl} 36n {vctl} 37n 0 70n 0 71n {vctl})
Rshort_off short_off_source short_off 2k
Vpd pd_source 0 pwl(0 0 130n 0 131n {vctl})
Rpd pd_source pd 2k

* codes: a high BYk bypasses segment k
Von0 on0_source 0 {vctl*(1-on_bit0)}
Von1 on1_source 0 {vctl*(1-on_bit1)}
Von2 on2_source 0 {vctl*(1-on_bit2)}
Ron0 on0_source on0 2k
Ron1 on1_source on1 2k
Ron2 on2_source on2 2k
Voff0 off0_source 0 {vctl*(1-off_bit0)}
Voff1 off1_source 0 {vctl*(1-off_bit1)}
Voff2 off2_source 0 {vctl*(1-off_bit2)}
Roff0 off0_source off0 2k
Roff1 off1_source off1 2k
Roff2 off2_source off2 2k

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
Xladder_off inp ac off0 off1 off2 short_off 0 offset_ladder_off
Xladder_on inn 0 on0 on1 on2 short_on offset_ladder_on
Xcomparator inp inn ac out vbp pd vctl_cmp 0 comparator

* wire load estimate
Cinp inp 0 5f
Cinn inn 0 5f
* NAND3 input and wire
Cout out 0 15f

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(ac) v(out) i(Vmeter)
tran 10p 159n 0 50p
let half = v(out)[0]*0 + @Vsupply[dc]/2
meas tran idle_current avg i(Vmeter) from=10n to=20n
meas tran on_trip find v(ac) when v(out)=$&half rise=1 td=20n
meas tran off_trip find v(ac) when v(out)=$&half fall=1 td=40n
meas tran on_ramp_delay trig v(ac) val=0 fall=1 td=75n targ v(out) val=$&half rise=1 td=75n
meas tran delay trig v(ac) val=0 rise=1 td=95n targ v(out) val=$&half fall=1 td=95n
meas tran out_high max v(out) from=32n to=35n
meas tran out_low min v(out) from=10n to=20n
meas tran pd_out max v(out) from=138n to=158n
meas tran pd_current avg i(Vmeter) from=150n to=158n
let on_trip_mv = on_trip*1000
let off_trip_mv = off_trip*1000
let on_ramp_delay_ns = on_ramp_delay*1e9
let delay_ns = delay*1e9
let out_high_v = out_high
let out_low_v = out_low
let control_current_ua = idle_current*1e6
let pd_out_v = pd_out
let pd_current_ua = pd_current*1e6
print on_trip_mv off_trip_mv on_ramp_delay_ns delay_ns out_high_v out_low_v
print control_current_ua pd_out_v pd_current_ua

* on trip at every on code, first ramp only
* The trip is read on the ramp extended past its floor, so a trip after the
* drain has reached -0.1 V still ranks below the code above it.
* Vectors do not outlive their plot, so the loop carries values in strings.
let vc = @Vsupply[dc]
set supply = "$&vc"
set level = "$&half"
set step_min = 1000
set previous = 0
foreach index 0 1 2 3 4 5 6 7
  let bypass0 = $supply*(1 - ($index - 2*floor($index/2)))
  let bypass1 = $supply*(1 - (floor($index/2) - 2*floor($index/4)))
  let bypass2 = $supply*(1 - floor($index/4))
  alter Von0 dc = $&bypass0
  alter Von1 dc = $&bypass1
  alter Von2 dc = $&bypass2
  tran 10p 34n 0 50p
  meas tran crossing when v(out)=$level rise=1 td=20n
  let trip = ramp_top - (crossing - ramp_start)*ramp_rate
  let on_trip_mv_$index = trip*1000
  print on_trip_mv_$index
  if $index > 0
    let step = trip*1000 - $previous
    if step < $step_min
      set step_min = "$&step"
    end
  end
  let current = trip*1000
  set previous = "$&current"
end
let on_step_min_mv = $step_min
print on_step_min_mv
.endc
.end
