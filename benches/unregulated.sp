* unregulated: whole generator, vref tied to vcc so the detector never trips, no load
.csparam vdd_cs={vdd}

vcc vcc 0 {vdd}
rref vcc vref 1k

* BIAS SINK
isink_ref vcc sink_gate 1u
xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink ibias sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

vclk clk_in 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
ven en_in 0 {vdd}
vpd pd_in 0 0
xbclk clk_in 0 0 vcc vcc clk sky130_fd_sc_hd__buf_2
xben en_in 0 0 vcc vcc en sky130_fd_sc_hd__buf_2
xbpd pd_in 0 0 vcc vcc pd sky130_fd_sc_hd__buf_2

.include ../spice/vbb_generator.spice
xgen vcc 0 vbb vref ibias clk en pd vbb_generator

xwell vbb 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1
* start short of the end point, so that the pump approaches it from above
.ic v(vbb)={-0.88*vdd}
* res_xhigh_po can settle the divider at a false operating point at some corners. The
* dotted names are the schematic's, the others the flat extracted core's; ngspice ignores
* the pair that does not exist.
.nodeset v(xgen.x_core.x_detector.tap)=0.1 v(xgen.x_core.x_detector.divider_top)=1.6
.nodeset v(xgen.x_core.x_detector_tap)=0.1 v(xgen.x_core.x_detector_divider_top)=1.6

.control
save v(vbb)
tran 1n 3u
meas tran vbb_end avg v(vbb) from=2.8u to=3u
let vbb_ratio = -vbb_end / vdd_cs
print vbb_ratio
.endc
.end
