* regulation: whole generator from vbb near the threshold, load iload
.csparam iload_cs={iload}
* The latch decides on a few mV; with the default truncation-error control the step
* grows past it and the decision is lost (doc/failures.rst).
.option trtol=1

* SUPPLIES AND REFERENCES
* The generator's vcc pin has its own source, so that the supply figures leave out the
* bench's buffers and sink reference, which belong to the user.
vcc vcc 0 {vdd}
vcc_bench vcc_bench 0 {vdd}
vref_src vref_in 0 1.2
rref vref_in vref 1k

* BIAS SINK
isink_ref vcc_bench sink_gate 1u
xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink ibias sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLOCK AND CONTROLS
vclk clk_in 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
ven en_in 0 {vdd}
vpd pd_in 0 0
xbclk clk_in 0 0 vcc_bench vcc_bench clk sky130_fd_sc_hd__buf_2
xben en_in 0 0 vcc_bench vcc_bench en sky130_fd_sc_hd__buf_2
xbpd pd_in 0 0 vcc_bench vcc_bench pd sky130_fd_sc_hd__buf_2

* GENERATOR
.include ../spice/vbb_generator.spice
xgen vcc 0 vbb vref ibias clk en pd vbb_generator

* WELL AND LEAKAGE
xwell vbb 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1
iload 0 vbb {iload}
.ic v(vbb)=-1.21
* res_xhigh_po can settle the divider at a false operating point at some corners. The
* dotted names are the schematic's, the others the flat extracted core's; ngspice ignores
* the pair that does not exist.
.nodeset v(xgen.x_core.x_detector.tap)=0 v(xgen.x_core.x_detector.divider_top)=1.2
.nodeset v(xgen.x_core.x_detector_tap)=0 v(xgen.x_core.x_detector_divider_top)=1.2

.control
* three limit cycles at the slowest rise, set by load and the 1 uA divider, for up to
* 80 mV of hysteresis and strokes
let tstop = 0.6u + 3 * 100p * 80m / (iload_cs + 1u)
if tstop > 12u
  let tstop = 12u
end
save v(vbb) v(xgen.phi_pass) vcc#branch vcc_bench#branch
tran 1n $&tstop
let phase = v(xgen.phi_pass)
let isupply = -vcc#branch
let ibench = -vcc_bench#branch
write regulation.raw v(vbb) phase isupply ibench
.endc
.end
