* startup: whole generator, en rising into 100 pF and 10 uA
* The latch decides on a few mV; with the default truncation-error control the step
* grows past it and the decision is lost (doc/failures.rst).
.option trtol=1

vcc vcc 0 {vdd}
vref_src vref_in 0 1.2
rref vref_in vref 1k

* BIAS SINK
isink_ref vcc sink_gate 1u
xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink ibias sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

vclk clk_in 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
ven en_in 0 pwl(0 0 200n 0 200.2n {vdd})
vpd pd_in 0 0
xbclk clk_in 0 0 vcc vcc clk sky130_fd_sc_hd__buf_2
xben en_in 0 0 vcc vcc en sky130_fd_sc_hd__buf_2
xbpd pd_in 0 0 vcc vcc pd sky130_fd_sc_hd__buf_2

.include ../spice/vbb_generator.spice
xgen vcc 0 vbb vref ibias clk en pd vbb_generator

xwell vbb 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1
iload 0 vbb 10u

* The parked divider floats at its vref end, and the res_xhigh_po expression can
* overflow in the first Newton step of the operating point unless it is guided.
* The dotted names are the schematic's; the extracted core is flat, and ngspice ignores
* the pair that does not exist.
.nodeset v(xgen.x_core.x_detector.tap)=0 v(xgen.x_core.x_detector.divider_top)=0
.nodeset v(xgen.x_core.x_detector_tap)=0 v(xgen.x_core.x_detector_divider_top)=0

.control
save v(vbb) v(en)
tran 1n 6u
write startup.raw v(vbb) v(en)
.endc
.end
