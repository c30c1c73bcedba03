Level detector park: vbb returns to ground and vref stops drawing once en falls

* The clock driver is not in this bench. clk_on only runs a dummy 50 MHz clock buffer
* on the same supply, so the whole-generator version can share the row.
.param clk_on=1

* SUPPLIES AND INPUTS
vcc vcc 0 {vdd}
vref_src vref_src 0 1.2
rref vref_src vref 1k
ven_in en_in 0 pwl(0 {vdd} 100n {vdd} 101n 0)
vpd_in pd_in 0 0
xen_buf en_in 0 0 vcc vcc en sky130_fd_sc_hd__buf_1
xpd_buf pd_in 0 0 vcc vcc pd sky130_fd_sc_hd__buf_1
vclk_in clk_in 0 pulse(0 '{clk_on*vdd}' 5n 0.2n 0.2n 9.8n 20n)
xclk_buf clk_in 0 0 vcc vcc clk sky130_fd_sc_hd__buf_1
xclk_load clk 0 0 vcc vcc clk_b sky130_fd_sc_hd__inv_1

* BIAS
isink_ref vcc sink_gate 1u
xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink ibias sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror vcc 0 ibias pd bias_p bias_mirror

* DEVICE UNDER TEST
xdet vcc 0 vref vbb bias_p en pd pump_req level_detector

* LATCH INPUT OF THE CLOCK DRIVER
cload pump_req 0 10f
xlatch pump_req 0 0 vcc vcc latch_in sky130_fd_sc_hd__inv_1

* WELL
xwell vbb 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1 m=1
.ic v(vbb)=-1.2

.control
save v(vbb) v(pump_req) i(vref_src)
tran 2n 3u
meas tran vbb_end avg v(vbb) from=2.9u to=3u
meas tran ivref_end avg i(vref_src) from=2.9u to=3u
meas tran req_end avg v(pump_req) from=2.9u to=3u
let vbb_mv = vbb_end*1000
let ivref_na = abs(ivref_end)*1e9
print vbb_mv ivref_na req_end
.endc
.end
