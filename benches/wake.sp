* wake: wake-up from power-down with the codes held
* ============================================================================
* wake.sp  power-down, release and recovery of efficiency
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pirogue_rect.spice
.include coil_source.spice

.param vdd=1.8 vpk=3.0 code_on=4 code_off=1 lowpd=0
.param emf0={0.33*vpk} vrect0={0.93*vpk}
.param tfreeze=4.9u tpd=5u trelease=8u tstop=12.5u tsave=3.8u

* source and terminal probe
xsource  src1 ac2 coil_source vpk={vpk} emf0={emf0} tfreeze={tfreeze} lowpd={lowpd} tpd={tpd} trelease={trelease}
viin     src1 ac1 0

* macro
xdut     ac1 ac2 vrect vctl vdd 0 pgnd_a pgnd_b pd con0 con1 con2 coff0 coff1 coff2
+        gate_a gate_b sign_a sign_b pirogue_rect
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
vcon0    con0_s  0 pwl(0 0 10n 0 11n {vdd*(code_on-2*floor(code_on/2))})
vcon1    con1_s  0 pwl(0 0 10n 0 11n {vdd*(floor(code_on/2)-2*floor(code_on/4))})
vcon2    con2_s  0 pwl(0 0 10n 0 11n {vdd*floor(code_on/4)})
vcoff0   coff0_s 0 pwl(0 0 10n 0 11n {vdd*(code_off-2*floor(code_off/2))})
vcoff1   coff1_s 0 pwl(0 0 10n 0 11n {vdd*(floor(code_off/2)-2*floor(code_off/4))})
vcoff2   coff2_s 0 pwl(0 0 10n 0 11n {vdd*floor(code_off/4)})
rcon0    con0_s  con0  2k
rcon1    con1_s  con1  2k
rcon2    con2_s  con2  2k
rcoff0   coff0_s coff0 2k
rcoff1   coff1_s coff1 2k
rcoff2   coff2_s coff2 2k
cgate_a  gate_a 0 5f
cgate_b  gate_b 0 5f
csign_a  sign_a 0 5f
csign_b  sign_b 0 5f

.ic v(vrect)={vrect0} v(xsource.amp)={emf0} v(xsource.hold)={emf0}
.save v(ac1) v(ac2) v(vrect) v(vctl) i(viin) i(vibias)
.tran 50p {tstop} {tsave} 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vin = v(ac1) - v(ac2)
let iin = i(viin)
let vout = v(vrect)
let ibias = i(vibias)
wrdata wake.txt vin iin vout ibias
.endc
.end
