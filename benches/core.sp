vbb_core alone: falling trip point on a slow vbb ramp, pump held at rest

* The latch decides on a few mV; with the default truncation-error control the step
* grows past it and the decision is lost (doc/failures.rst).
.option trtol=1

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

* PUMP PHASES AT REST
* phi_clamp low, phi_pump high and phi_pass low hold N3 at ground through the clamp.
vclamp_in clamp_in 0 0
vpump_in pump_in 0 {vdd}
vpass_in pass_in 0 0
xclamp_buf clamp_in 0 0 vcc vcc phi_clamp sky130_fd_sc_hd__buf_2
xpump_buf pump_in 0 0 vcc vcc phi_pump sky130_fd_sc_hd__buf_2
xpass_buf pass_in 0 0 vcc vcc phi_pass sky130_fd_sc_hd__buf_2

* BIAS
* A 4/4 PMOS diode, as in the bias mirror, takes the 1 uA bench current.
isink bias_p 0 1u
xdiode bias_p bias_p vcc vcc sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DEVICE UNDER TEST
xcore vcc 0 vbb vref bias_p en pd clk phi_clamp phi_pump phi_pass pump_req vbb_core
cload pump_req 0 10f

* WELL
* 0.4 mV a clock period, so that the sampled decision falls within 0.4 mV of the trip.
vramp ramp 0 pwl(0 -1.185 100n -1.185 1600n -1.215)
rwell ramp vbb 10
xwell vbb 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1

.control
save v(vbb) v(pump_req) v(vcc)
tran 0.5n 1600n
let half = v(vcc)[0]/2
meas tran trip_fall_v find v(vbb) when v(pump_req)=$&half fall=1 from=105n
let trip_error_mv = (trip_fall_v + 1.2)*1000
print trip_fall_v trip_error_mv
.endc
.end
