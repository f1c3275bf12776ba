bias block testbench
* ============================================================================
* bias.sp  reference start-up, power-down, supply kick and loop break
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/bias.spice

* control supply follows VRECT, about 0.87 of the input peak
.param vpk   = 3.0
.param vctl  = {0.87*vpk}
.param tramp = 2u
.param vstep = 0.1
.param vlow  = 1.9

* ----------------------------------------------------------------------------
* Supply and power-down input
* The supply ramps from 0 V with PD low, PD is asserted from 14 us to 22 us,
* a 0.1 V step at 32 us kicks the loop, and from 36 us the supply is set to
* 2.6 V and ramped down to 1.6 V at 50 mV/us for the headroom reading.
* ----------------------------------------------------------------------------
vsupply  supply 0  pwl(0 0 {tramp} {vctl} 32u {vctl} 32.01u {vctl+vstep} 36u {vctl+vstep} 36.5u 2.6 38u 2.6 58u 1.6)
rsupply  supply VCTL  10
csupply  VCTL 0  100p
vcell    VCTL vctl_cell  0

vpd      pd_drive 0  pwl(0 0 14u 0 14.001u {vctl} 22u {vctl} 22.001u 0)
rpd      pd_drive PD  2k
cpd      PD 0  20f

xdut     PD VBP VBN BIAS_OK vctl_cell 0  bias

* loop break: VBP forced for the DC sweep, released for the transient
vforce   vbp_force 0  dc 1.5
rforce   vbp_force VBP  1

* ----------------------------------------------------------------------------
* Loads
* Comparator bias units (W 8 L 4) and sign-path units (W 4 L 2) of both
* halves on VBP. The reference copy is one comparator unit on an ammeter at
* 0.6 V, the level of the comparator's G node at the lowest supply, and a
* sign-path unit is read the same way.
* ----------------------------------------------------------------------------
vsource  source_drain 0  0.6
vcopyp   copy_p 0  0.6
vcopys   copy_s 0  0.6
xcopys   copy_s VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xcopyp   copy_p VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xload8_1  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xload8_2  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xload8_3  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xload4_1  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xload4_2  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xload4_3  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xload4_4  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xload4_5  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xload4_6  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xload4_7  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* wire load estimate
cwire_p  VBP 0  70f
cwire_n  VBN 0  10f
cwire_ok BIAS_OK 0  20f

* ----------------------------------------------------------------------------
* Offset product
* One comparator unit into four on-ladder units: the volts that every ladder
* drop is a ratio of.
* ----------------------------------------------------------------------------
xcopyr   ref_top VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625
xrref0  ref_top ref_1 0  sky130_fd_pr__res_high_po_0p35 L=9.1 mult=1
xrref1  ref_1 ref_2 0  sky130_fd_pr__res_high_po_0p35 L=9.1 mult=1
xrref2  ref_2 ref_3 0  sky130_fd_pr__res_high_po_0p35 L=9.1 mult=1
xrref3  ref_3 0 0  sky130_fd_pr__res_high_po_0p35 L=9.1 mult=1

.csparam vctl_level = {vctl}
.csparam vlow_level = {vlow}

.save v(BIAS_OK) v(VBP) v(VCTL) v(ref_top) v(xdut.su) v(xdut.a) v(xdut.b)
.save i(vcell) i(vcopyp) i(vcopys) i(vforce)

.control
set num_threads=1

* loop break: VBP forced from VCTL down before the transient (a DC sweep
* after it reads wrong node voltages), amplifier input B - A against the
* core current; sign changes are counted where the input exceeds 0.2 mV
alter vsupply dc = 2.6
dc vforce 2.6 0.9 -0.005
let loop_input = (v(xdut.b) - v(xdut.a))*1e3
let points = length(loop_input)
let index = 0
let last_sign = 0
let loop_crossings = 0
while index < points
  if abs(loop_input[index]) > 0.2
    if loop_input[index] > 0
      let sign = 1
    else
      let sign = -1
    end
    if last_sign ne 0
      if sign ne last_sign
        let loop_crossings = loop_crossings + 1
      end
    end
    let last_sign = sign
  end
  let index = index + 1
end
set loop_break_crossings = "$&loop_crossings"

* start-up and power-down with the loop closed
alter rforce = 1e12
alter vsupply dc = 0
tran 2n 58u

let iref = i(vcopyp)
let icell = i(vcell)

* ramp start-up
meas tran ramp_final avg iref from=12u to=13.9u
let ramp_error = abs(iref/ramp_final - 1)
meas tran ramp_settle when ramp_error=0.05 fall=last from=0 to=13.9u
let ramp_settle_us = ramp_settle*1e6

* power-down
meas tran pd_current avg icell from=20u to=22u
meas tran pd_vbp avg v(VBP) from=20u to=22u
meas tran pd_vctl avg v(VCTL) from=20u to=22u
meas tran pd_ok avg v(BIAS_OK) from=20u to=22u
let pd_current_na = pd_current*1e9
let pd_vbp_drop_mv = (pd_vctl-pd_vbp)*1e3
let pd_ok_mv = pd_ok*1e3

* release from power-down
meas tran final avg iref from=30u to=31.9u
meas tran vref avg v(ref_top) from=30u to=31.9u
meas tran sign_unit avg i(vcopys) from=30u to=31.9u
let pd_error = abs(iref/final - 1)
meas tran release_settle when pd_error=0.05 fall=last from=22u to=31.9u
meas tran ok_rise when v(BIAS_OK)={vctl_level/2} rise=1 from=22u to=31.9u
meas tran ok_iref find iref at=ok_rise
meas tran bias_power avg icell from=30u to=31.9u
meas tran startup_gate avg v(xdut.su) from=30u to=31.9u
meas tran node_a avg v(xdut.a) from=30u to=31.9u
meas tran node_b avg v(xdut.b) from=30u to=31.9u
let bias_settle_ns = (release_settle-22.0005u)*1e9
let bias_ok_ns = (ok_rise-22.0005u)*1e9
let bias_ok_fraction = ok_iref/final
let bias_current_ua = final*1e6
let vref_mv = vref*1e3
let sign_unit_ua = sign_unit*1e6
let bias_supply_ua = bias_power*1e6
let startup_gate_mv = startup_gate*1e3
let amp_input_mv = (node_b-node_a)*1e3

* supply kick
meas tran kick_final avg iref from=35.5u to=35.9u
meas tran kick_max max iref from=32u to=35.9u
meas tran kick_dip min iref from=32.05u to=35.9u
let kick_error = abs(iref/kick_final - 1)
meas tran kick_settle when kick_error=0.01 fall=last from=32u to=35.9u
let kick_settle_ns = (kick_settle-32u)*1e9
let kick_overshoot_pct = (kick_max/kick_final-1)*100
let kick_ring_pct = (1-kick_dip/kick_final)*100

* headroom: current on the falling supply against its value at 2.6 V
meas tran high_supply avg iref from=37.5u to=38u
meas tran low_time when v(VCTL)=vlow_level fall=1 from=38u to=58u
meas tran low_supply find iref at=low_time
let low_supply_error_pct = (low_supply/high_supply-1)*100
meas tran error_1pct_time when iref={0.99}*high_supply fall=1 from=38u to=58u
meas tran vctl_1pct find v(VCTL) at=error_1pct_time

echo "bias_settle_ns = $&bias_settle_ns"
echo "bias_ok_ns = $&bias_ok_ns"
echo "bias_ok_fraction = $&bias_ok_fraction"
echo "bias_current_ua = $&bias_current_ua"
echo "vref_mv = $&vref_mv"
echo "sign_unit_ua = $&sign_unit_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "amp_input_mv = $&amp_input_mv"
echo "pd_current_na = $&pd_current_na"
echo "pd_vbp_drop_mv = $&pd_vbp_drop_mv"
echo "pd_ok_mv = $&pd_ok_mv"
echo "ramp_settle_us = $&ramp_settle_us"
echo "kick_settle_ns = $&kick_settle_ns"
echo "kick_overshoot_pct = $&kick_overshoot_pct"
echo "kick_ring_pct = $&kick_ring_pct"
echo "startup_gate_mv = $&startup_gate_mv"
echo "low_supply_error_pct = $&low_supply_error_pct"
echo "vctl_1pct_v = $&vctl_1pct"
echo "loop_crossings = $loop_break_crossings"

.endc
.end
