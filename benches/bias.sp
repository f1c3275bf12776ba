bias block testbench
* ============================================================================
* bias.sp  beta-multiplier bias start-up, power-down and loop kick
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/bias.spice

* control supply follows VRECT, about 0.87 of the input peak
.param vpk  = 3.0
.param vctl = {0.87*vpk}
.param tramp = 2u
.param vstep = 0.1

* ----------------------------------------------------------------------------
* Supply and power-down input
* The supply ramps from 0 V with PD low (tramp up to 10 us), PD is asserted
* from 14 us to 22 us, and a supply step at 32 us kicks the reference loop.
* ----------------------------------------------------------------------------
vsupply  supply 0  pwl(0 0 {tramp} {vctl} 32u {vctl} 32.01u {vctl+vstep})
rsupply  supply VCTL  10
csupply  VCTL 0  100p
vcell    VCTL vctl_cell  0

vpd      pd_drive 0  pwl(0 0 14u 0 14.001u {vctl} 22u {vctl} 22.001u 0)
rpd      pd_drive PD  2k
cpd      PD 0  20f

xdut     PD VBP VBN BIAS_OK vctl_cell 0  bias

* ----------------------------------------------------------------------------
* Loads
* 24 unit PMOS sources on VBP and 8 unit NMOS sinks on VBN. One of each is
* the reference copy, with its drain on an ammeter at 1 V. Drain sources
* ramp with the supply to keep the load junctions off during the ramp.
* ----------------------------------------------------------------------------
vsource  source_drain 0  pwl(0 0 {tramp} 1)
vsink    VCTL sink_drain  pwl(0 0 {tramp} 1.2)
vcopyp   copy_p 0  pwl(0 0 {tramp} 1)
vcopyn   VCTL copy_n  pwl(0 0 {tramp} 1.2)

xcopyp   copy_p VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xcopyn   copy_n VBN 0 0        sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xloadp1  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp2   source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp3   source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp4   source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp5   source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp6   source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp7   source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp8   source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp9   source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp10  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp11  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp12  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp13  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp14  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp15  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp16  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp17  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp18  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp19  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp20  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp21  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp22  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadp23  source_drain VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xloadn1   sink_drain VBN 0 0        sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xloadn2   sink_drain VBN 0 0        sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xloadn3   sink_drain VBN 0 0        sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xloadn4   sink_drain VBN 0 0        sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xloadn5   sink_drain VBN 0 0        sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xloadn6   sink_drain VBN 0 0        sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xloadn7   sink_drain VBN 0 0        sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* wire load estimate
cwire_p  VBP 0  70f
cwire_n  VBN 0  30f
cwire_ok BIAS_OK 0  20f

* ----------------------------------------------------------------------------
* Offset product
* A unit source into a 7 kOhm res_high_po (W 0.69 um, L 13.44 um) gives the
* I*R that sets a comparator offset.
* ----------------------------------------------------------------------------
xcopyr   offset_top VBP VCTL VCTL  sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xroffset offset_top 0 0  sky130_fd_pr__res_high_po_0p69 L=13.44 mult=1

* constant for the control block
.csparam vctl_level = {vctl}

.save v(BIAS_OK) v(VBP) v(VBN) v(VCTL) v(offset_top) v(xdut.startup_gate)
.save i(vcell) i(vcopyp) i(vcopyn)

.control
set num_threads=1
tran 2n 34u

let iref = i(vcopyp)
let isink = i(vcopyn)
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
meas tran pd_vbn avg v(VBN) from=20u to=22u
meas tran pd_ok avg v(BIAS_OK) from=20u to=22u
let pd_current_na = pd_current*1e9
let pd_vbp_drop_mv = (pd_vctl-pd_vbp)*1e3
let pd_vbn_mv = pd_vbn*1e3
let pd_ok_mv = pd_ok*1e3

* release from power-down
meas tran final avg iref from=30u to=31.9u
meas tran sink_final avg isink from=30u to=31.9u
meas tran ir_offset avg v(offset_top) from=30u to=31.9u
let pd_error = abs(iref/final - 1)
meas tran release_settle when pd_error=0.05 fall=last from=22u to=31.9u
meas tran ok_rise when v(BIAS_OK)={vctl_level/2} rise=1 from=22u to=31.9u
meas tran ok_iref find iref at=ok_rise
meas tran bias_power avg icell from=30u to=31.9u
meas tran startup_gate avg v(xdut.startup_gate) from=30u to=31.9u
let bias_settle_ns = (release_settle-22.0005u)*1e9
let bias_ok_ns = (ok_rise-22.0005u)*1e9
let bias_ok_fraction = ok_iref/final
let bias_current_ua = final*1e6
let bias_sink_ua = sink_final*1e6
let ir_7k_mv = ir_offset*1e3
let bias_supply_ua = bias_power*1e6
let startup_gate_mv = startup_gate*1e3

* supply kick
meas tran kick_final avg iref from=33.5u to=34u
meas tran kick_max max iref from=32u to=34u
meas tran kick_dip min iref from=32.05u to=34u
let kick_error = abs(iref/kick_final - 1)
meas tran kick_settle when kick_error=0.01 fall=last from=32u to=33.9u
let kick_settle_ns = (kick_settle-32u)*1e9
let kick_overshoot_pct = (kick_max/kick_final-1)*100
let kick_ring_pct = (1-kick_dip/kick_final)*100

echo "bias_settle_ns = $&bias_settle_ns"
echo "bias_ok_ns = $&bias_ok_ns"
echo "bias_ok_fraction = $&bias_ok_fraction"
echo "bias_current_ua = $&bias_current_ua"
echo "bias_sink_ua = $&bias_sink_ua"
echo "bias_supply_ua = $&bias_supply_ua"
echo "ir_7k_mv = $&ir_7k_mv"
echo "pd_current_na = $&pd_current_na"
echo "pd_vbp_drop_mv = $&pd_vbp_drop_mv"
echo "pd_vbn_mv = $&pd_vbn_mv"
echo "pd_ok_mv = $&pd_ok_mv"
echo "ramp_settle_us = $&ramp_settle_us"
echo "kick_settle_ns = $&kick_settle_ns"
echo "kick_overshoot_pct = $&kick_overshoot_pct"
echo "kick_ring_pct = $&kick_ring_pct"
echo "startup_gate_mv = $&startup_gate_mv"
.endc
.end
