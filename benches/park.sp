Park: from a regulated well, en falls, and vbb returns to ground with vref drawing nothing
.param clk_on=1
* The latch decides on a few mV; with the default truncation-error control the step
* grows past it and the decision is lost (doc/failures.rst).
.option trtol=1

* SUPPLIES AND INPUTS
vcc vcc 0 {vdd}
vref_src vref_src 0 1.2
rref vref_src vref 1k
ven_in en_in 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vpd_in pd_in 0 0
xen_buf en_in 0 0 vcc vcc en sky130_fd_sc_hd__buf_2
xpd_buf pd_in 0 0 vcc vcc pd sky130_fd_sc_hd__buf_2
* clk_on=0 stops the clock low, as a parked system may
vclk_in clk_in 0 pulse(0 '{clk_on*vdd}' 5n 0.1n 0.1n 9.9n 20n)
xclk_buf clk_in 0 0 vcc vcc clk sky130_fd_sc_hd__buf_2

* BIAS SINK
isink_ref vcc sink_gate 1u
xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink ibias sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GENERATOR
.include ../spice/vbb_generator.spice
xgen vcc 0 vbb vref ibias clk en pd vbb_generator

* WELL
xwell vbb 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1
.ic v(vbb)=-1.2

.control
save v(vbb) i(vref_src)
tran 2n 3u
meas tran vbb_end avg v(vbb) from=2.9u to=3u
meas tran ivref_end avg i(vref_src) from=2.9u to=3u
let vbb_mv = vbb_end*1000
let ivref_na = abs(ivref_end)*1e9
print vbb_mv ivref_na
.endc
.end
