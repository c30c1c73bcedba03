Failsafe: level detector with ibias left open, pump_req held low while vbb crosses both thresholds

* SUPPLIES AND INPUTS
vcc vcc 0 {vdd}
vref_src vref_src 0 1.2
rref vref_src vref 1k
ven_in en_in 0 {vdd}
vpd_in pd_in 0 0
xen_buf en_in 0 0 vcc vcc en sky130_fd_sc_hd__buf_1
xpd_buf pd_in 0 0 vcc vcc pd sky130_fd_sc_hd__buf_1
* The clock starts high, so that the latch starts in reset.
vclk_in clk_in 0 pulse({vdd} 0 15n 0.1n 0.1n 9.9n 20n)
xclk_buf clk_in 0 0 vcc vcc clk sky130_fd_sc_hd__buf_2

* BIAS
* The ibias pin is left open, so the mirror diode settles wherever its own leakage puts it.
xmirror vcc 0 ibias pd bias_p bias_mirror

* PUMP PHASES AT REST
vclamp_in clamp_in 0 0
vpump_in pump_in 0 {vdd}
vpass_in pass_in 0 0
xclamp_buf clamp_in 0 0 vcc vcc phi_clamp sky130_fd_sc_hd__buf_2
xpump_buf pump_in 0 0 vcc vcc phi_pump sky130_fd_sc_hd__buf_2
xpass_buf pass_in 0 0 vcc vcc phi_pass sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
.include ../spice/vbb_core.spice
xcore vcc 0 vbb vref bias_p en pd clk phi_clamp phi_pump phi_pass pump_req vbb_core
cload pump_req 0 10f
xlatch pump_req 0 0 vcc vcc latch_in sky130_fd_sc_hd__inv_1

* WELL
* vbb sweeps both thresholds twice, slowly enough for a comparator left with leakage bias.
vramp ramp 0 pwl(0 -1.25 200n -1.25 1200n -1.15 1400n -1.15 2400n -1.25 2600n -1.25 3600n -1.15)
rwell ramp vbb 10
xwell vbb 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1

.control
save v(vbb) v(pump_req) v(bias_p)
tran 2n 3600n
meas tran req_max max v(pump_req) from=100n to=3600n
meas tran bias_p_v find v(bias_p) at=3600n
let req_max_mv = req_max*1000
print req_max_mv bias_p_v
.endc
.end
