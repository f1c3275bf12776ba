* ============================================================================
* supply_macro.spice  small macro for the control supply device list
* ============================================================================

.subckt leaf_source IN OUT VCTL GND
XMP OUT IN VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad='int((nf+1)/2) * W/nf * 0.29' nf=1
XMN OUT IN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XMCAP VCTL IN VCTL VCTL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1
.ends leaf_source

.subckt leaf_swapped A VCTL GND
XMS VCTL A mid VCTL sky130_fd_pr__pfet_g5v0d10v5 w=2
+ l=0.5 nf=1
XMT mid A GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1
.ends leaf_swapped

.subckt half AC VBIAS VCTL GND
xcore   AC core_out VCTL GND leaf_source
xsign   AC VCTL GND leaf_swapped
.ends half

.subckt pirogue_rect AC1 AC2 VCTL GND
xbias   AC1 vb VCTL GND leaf_source
xup_pd  AC2 VCTL GND leaf_swapped
xa      AC1 vb VCTL GND half
xb      AC2 vb VCTL GND half
.ends pirogue_rect
