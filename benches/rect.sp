* rect: efficiency and switching of the whole rectifier at one input level
* ============================================================================
* rect.sp  efficiency, conversion ratio and switching of the macro
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pirogue_rect.spice
.include coil_level.spice
.include cal_logic.spice
.include ../build/probes/rect_supply.spice

.param vdd=1.8 vpk=3.0 cal=1 code_on=4 code_off=3 code_on_b=-1 code_off_b=-1 busy=-1 rload=1k

* start point at the load
* Fitted to this bench at tt and 3.0 V peak from 500 Ohm to 5 kOhm. The
* output's drop goes about with the root of the load's conductance, and
* the input resistance with the load to the power 0.75, as the control
* supply's fixed current takes a growing share of a light load.
.param vcr0={1-0.06*sqrt(1000/rload)} vrect0={vcr0*vpk}
.param rin0={560*(rload/1000)**0.75}

* The search ends 68 cycles (5.01 us) after the first gate edge near 70 ns.
* The last code then moves VRECT, which needs 1.3 us to settle
* within the 0.1% drift check, so the window's eight cycles end at 7.0 us.
* Half B's fixed codes take half A's unless code_on_b or code_off_b is set.
* Fixed-code rows judge gate pulses only and set a shorter run.
.param tstop=7.0u tmax=400p

* Up to tfine the calibrated run takes ten times the default charge
* tolerance, which keeps the codes and the search's end and takes about
* 30% fewer iterations. The last 1.55 us, a microsecond of settling and
* the window, run at the default 1e-14. Fixed-code runs have tfine at 0,
* so they stop at the first timepoint and take the default from there.
.param tsettle=1.55u tfine={cal*(tstop-tsettle)}

* source and terminal probe
xsource  src1 ac2 coil_level vpk={vpk} rin={rin0}
viin     src1 ac1 0

* macro
xdut     ac1 ac2 vrect vctl vdd 0 pgnd_a pgnd_b pd cal_busy
+        con_a0 con_a1 con_a2 coff_a0 coff_a1 coff_a2
+        con_b0 con_b1 con_b2 coff_b0 coff_b1 coff_b2 gate_a gate_b sign_a sign_b pirogue_rect
vctlp    vrect vctl 0
vsw_a    0 pgnd_a 0
vsw_b    0 pgnd_b 0

* load
rload    vrect 0 {rload}
cload    vrect 0 1n

* logic supply and inputs, through 2 kOhm with 1 ns edges
vvdd     vdd_s 0 {vdd}
rvdd     vdd_s vdd 1
vpd      pd_s 0 0
rpd      pd_s pd 2k
vrst     rst_s 0 pwl(0 0 20n 0 21n {vdd})
vrecal   recal_s 0 0

* calibration logic, or fixed codes with cal=0
* code_source carries cal into the table, so that the measurement can refuse
* a calibrated run read as a fixed-code one.
vcal     code_source 0 {cal}
xcal     pd_s rst_s recal_s gate_a gate_b sign_a sign_b
+        con_a0 con_a1 con_a2 coff_a0 coff_a1 coff_a2
+        con_b0 con_b1 con_b2 coff_b0 coff_b1 coff_b2 cal_busy
+        cal_logic vdd={vdd} cal={cal} code_on={code_on} code_off={code_off}
+        code_on_b={code_on_b} code_off_b={code_off_b} busy={busy}
cgate_a  gate_a 0 5f
cgate_b  gate_b 0 5f
csign_a  sign_a 0 5f
csign_b  sign_b 0 5f

* threshold probes, one finger of each switch device
vprobe_dn probe_dn 0 0.05
vprobe_g  probe_g  0 1.5
vprobe_s  probe_s  0 3.0
vprobe_dp probe_dp 0 2.95
xvth_n   probe_dn probe_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvth_p   probe_dp probe_g probe_s probe_s sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* start from initial conditions
* No operating point is solved. Every node not named here starts at 0 V,
* the tank at rest and the logic in reset, so the start is the same at
* every corner and seed.
.ic v(vrect)={vrect0}

* ngspice cuts trtol from 7 to 1 once an XSPICE device is present, which
* here takes four times the timepoints for the same waveform. xtrtol keeps
* the usual 7. Against a run with a 50 ps largest step at tt, a 400 ps
* step moves PCE by 0.11 points and reverse conduction by 0.12 ns, and a
* 1 ns step let single cycles spike. reltol stays at 1e-3, because 2e-3
* moves reverse conduction by 0.37 ns.
.option xtrtol=7 chgtol=1e-13

* stage switch time, read by the control block
vfine    fine 0 {tfine}

.save v(ac1) v(ac2) v(vrect) v(vctl) i(viin) i(vctlp)
+     v(xdut.xa.gate) v(xdut.xb.gate) v(xsource.amp) v(cal_busy) v(gate_a) v(gate_b)
+     v(con_a0) v(con_a1) v(con_a2) v(coff_a0) v(coff_a1) v(coff_a2)
+     v(con_b0) v(con_b1) v(con_b2) v(coff_b0) v(coff_b1) v(coff_b2) v(vdd) v(code_source) i(vvdd) @rload[i]
+     @m.xvth_n.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.xvth_p.msky130_fd_pr__pfet_g5v0d10v5[vth]
.tran 50p {tstop} 0 {tmax} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* search at the loose charge tolerance, then the window at the default
let tfine = @vfine[dc]
stop when time > $&tfine
run
delete all
option chgtol=1e-14
resume

let clock_a = v(gate_a)
let clock_b = v(gate_b)
let vin = v(ac1) - v(ac2)
let iin = i(viin)
let vout = v(vrect)
let vctl = v(vctl)
let ictl = i(vctlp)
let gate_a = v(xdut.xa.gate)
let gate_b = v(xdut.xb.gate)
let ac1 = v(ac1)
let ac2 = v(ac2)
let emf = v(xsource.amp)
let emf_amplitude = emf[length(emf)-1]
print emf_amplitude
let cal_busy = v(cal_busy)
let code_source = v(code_source)
let iload = @rload[i]
let vdd = v(vdd)
let ivdd = -i(vvdd)
let half = v(vdd) / 2
let code_on_a = (v(con_a0) gt half) + 2*(v(con_a1) gt half) + 4*(v(con_a2) gt half)
let code_off_a = (v(coff_a0) gt half) + 2*(v(coff_a1) gt half) + 4*(v(coff_a2) gt half)
let code_on_b = (v(con_b0) gt half) + 2*(v(con_b1) gt half) + 4*(v(con_b2) gt half)
let code_off_b = (v(coff_b0) gt half) + 2*(v(coff_b1) gt half) + 4*(v(coff_b2) gt half)
wrdata rect.txt vin iin vout vctl ictl gate_a gate_b ac1 ac2 cal_busy clock_a clock_b code_source
+ iload vdd ivdd code_on_a code_off_a code_on_b code_off_b
let vth_n = mean(@m.xvth_n.msky130_fd_pr__nfet_g5v0d10v5[vth])
let vth_p = mean(@m.xvth_p.msky130_fd_pr__pfet_g5v0d10v5[vth])
echo "vth_n = $&vth_n" > thresholds.txt
echo "vth_p = $&vth_p" >> thresholds.txt

* every saved vector, with the block currents, for the power table
write rect_supply.raw
.endc
.end
