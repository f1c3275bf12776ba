* rect: efficiency and switching of the whole rectifier at one input level
* ============================================================================
* rect.sp  efficiency, conversion ratio and switching of the macro
* ============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pirogue_rect.spice
.include coil_source.spice

.param vdd=1.8 vpk=3.0 code_on=4 code_off=1
.param emf0={0.33*vpk} vrect0={0.93*vpk}
.param tstop=7u tsave=5.75u

* source and terminal probe
xsource  src1 ac2 coil_source vpk={vpk} emf0={emf0}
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

* logic supply and inputs, through 2 kOhm with 1 ns edges
vvdd     vdd_s 0 {vdd}
rvdd     vdd_s vdd 1
vpd      pd_s 0 0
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

* threshold probes, one finger of each switch device
vprobe_dn probe_dn 0 0.05
vprobe_g  probe_g  0 1.5
vprobe_s  probe_s  0 3.0
vprobe_dp probe_dp 0 2.95
xvth_n   probe_dn probe_g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvth_p   probe_dp probe_g probe_s probe_s sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

.ic v(vrect)={vrect0} v(xsource.amp)={emf0}
.save v(ac1) v(ac2) v(vrect) v(vctl) i(viin) i(vctlp) v(xdut.xa.gate) v(xdut.xb.gate) v(xsource.amp)
+     @m.xvth_n.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.xvth_p.msky130_fd_pr__pfet_g5v0d10v5[vth]
.tran 50p {tstop} {tsave} 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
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
wrdata rect.txt vin iin vout vctl ictl gate_a gate_b ac1 ac2
let vth_n = mean(@m.xvth_n.msky130_fd_pr__nfet_g5v0d10v5[vth])
let vth_p = mean(@m.xvth_p.msky130_fd_pr__pfet_g5v0d10v5[vth])
echo "vth_n = $&vth_n" > thresholds.txt
echo "vth_p = $&vth_p" >> thresholds.txt
.endc
.end
