* wake: wake-up from power-down with the codes held
* ============================================================================
* wake.sp  power-down, release and recovery of efficiency
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pirogue_rect.spice
.include coil_level.spice
.include cal_logic.spice

.param vdd=1.8 vpk=3.0 cal=1 code_on=4 code_off=3 code_on_b=-1 code_off_b=-1 busy=-1 lowpd=0
.param vcr0=0.94 vrect0={vcr0*vpk}

* The search ends 68 cycles (5.01 us) after the first gate edge near 70 ns,
* and eight settled cycles follow it before power-down. The run ends 3.6 us
* after release, room for a 3 us wake and eight settled cycles.
.param tfreeze=5.75u tpd=5.8u trelease=7.3u tstop=10.9u tmax=400p

* source and terminal probe
xsource  src1 ac2 coil_level vpk={vpk} tfreeze={tfreeze} lowpd={lowpd} tpd={tpd} trelease={trelease}
viin     src1 ac1 0

* macro
xdut     ac1 ac2 vrect vctl vdd 0 pgnd_a pgnd_b pd cal_busy
+        con_a0 con_a1 con_a2 coff_a0 coff_a1 coff_a2
+        con_b0 con_b1 con_b2 coff_b0 coff_b1 coff_b2 gate_a gate_b sign_a sign_b pirogue_rect
vctlp    vrect vctl 0
vsw_a    0 pgnd_a 0
vsw_b    0 pgnd_b 0

* load
rload    vrect 0 1k
cload    vrect 0 1n

* bias probe, one unit source on the bias line
* Its drain is held 1.2 V below VCTL, so the probe reads the bias and not
* the output's ripple through its own output conductance.
xprobe   ibias_d xdut.vbp vctl vctl sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
vibias   ibias_d ibias_s 0
bdrain   ibias_s 0 v='v(vctl)-1.2'

* logic supply and inputs, through 2 kOhm with 1 ns edges
vvdd     vdd_s 0 {vdd}
rvdd     vdd_s vdd 1
vpd      pd_s 0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd} {trelease} {vdd} {trelease+1n} 0)
rpd      pd_s pd 2k
vrst     rst_s 0 pwl(0 0 20n 0 21n {vdd})
vrecal   recal_s 0 0

* calibration logic, or fixed codes with cal=0
xcal     pd_s rst_s recal_s gate_a gate_b sign_a sign_b
+        con_a0 con_a1 con_a2 coff_a0 coff_a1 coff_a2
+        con_b0 con_b1 con_b2 coff_b0 coff_b1 coff_b2 cal_busy
+        cal_logic vdd={vdd} cal={cal} code_on={code_on} code_off={code_off}
+        code_on_b={code_on_b} code_off_b={code_off_b} busy={busy}
cgate_a  gate_a 0 5f
cgate_b  gate_b 0 5f
csign_a  sign_a 0 5f
csign_b  sign_b 0 5f

* start from initial conditions
* No operating point is solved. Every node not named here starts at 0 V,
* the tank at rest and the logic in reset, so the start is the same at
* every corner and seed.
.ic v(vrect)={vrect0}

* ngspice cuts trtol from 7 to 1 once an XSPICE device is present, which
* here takes four times the timepoints for the same waveform. xtrtol keeps
* the usual 7.
.option xtrtol=7

.save v(ac1) v(ac2) v(vrect) v(vctl) i(viin) i(vibias) v(cal_busy) v(vdd)
+     v(con_a0) v(con_a1) v(con_a2) v(coff_a0) v(coff_a1) v(coff_a2)
+     v(con_b0) v(con_b1) v(con_b2) v(coff_b0) v(coff_b1) v(coff_b2)
.tran 50p {tstop} 0 {tmax} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vin = v(ac1) - v(ac2)
let iin = i(viin)
let vout = v(vrect)
let ibias = i(vibias)
let cal_busy = v(cal_busy)
let last = length(time) - 1
let half = v(vdd)[last] / 2
let code_on_a = (v(con_a0)[last] gt half) + 2*(v(con_a1)[last] gt half) + 4*(v(con_a2)[last] gt half)
let code_off_a = (v(coff_a0)[last] gt half) + 2*(v(coff_a1)[last] gt half) + 4*(v(coff_a2)[last] gt half)
let code_on_b = (v(con_b0)[last] gt half) + 2*(v(con_b1)[last] gt half) + 4*(v(con_b2)[last] gt half)
let code_off_b = (v(coff_b0)[last] gt half) + 2*(v(coff_b1)[last] gt half) + 4*(v(coff_b2)[last] gt half)
print code_on_a code_off_a code_on_b code_off_b
wrdata wake.txt vin iin vout ibias cal_busy
.endc
.end
