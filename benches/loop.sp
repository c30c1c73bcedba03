Loop: level detector and clock driver on slow and 0.25 mV/ns vbb ramps, delay to the next stroke
.csparam vdd_cs={vdd}

* SUPPLIES AND INPUTS
vcc vcc 0 {vdd}
vref_src vref_src 0 1.2
rref vref_src vref 1k
vclk_in clk_in 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
ven_in en_in 0 {vdd}
vpd_in pd_in 0 0
xclk_buf clk_in 0 0 vcc vcc clk sky130_fd_sc_hd__buf_2
xen_buf en_in 0 0 vcc vcc en sky130_fd_sc_hd__buf_2
xpd_buf pd_in 0 0 vcc vcc pd sky130_fd_sc_hd__buf_2

* BIAS SINK
isink_ref vcc sink_gate 1u
xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink ibias sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DETECTOR, CLOCK DRIVER AND PUMP
xbias vcc 0 ibias pd bias_p bias_mirror
xdet vcc 0 vref vbb bias_p en pd pump_req level_detector
xclock vcc 0 clk en pd pump_req phi_clamp phi_pump phi_pass clock_driver
xpump vcc 0 vbb phi_clamp phi_pump phi_pass pump_stage
c_phi_clamp_route phi_clamp 0 10f
c_phi_pass_route phi_pass 0 10f
c_phi_pump_route phi_pump 0 20f
c_pump_req_route pump_req 0 5f

* WELL RAMPS
* Slow triangle first (0.025 mV/ns) for the thresholds, then 0.25 mV/ns down and up.
* The well is forced through 10 ohm so that the strokes do not move it.
vramp ramp 0 pwl(0 -1.18 100n -1.18 1700n -1.22 1800n -1.22 3400n -1.18
+ 3500n -1.18 3660n -1.22 3800n -1.22 3960n -1.18 4100n -1.18)
rwell ramp vbb 10

.control
save v(vbb) v(ramp) v(pump_req) v(phi_pass)
tran 0.5n 4100n

* THRESHOLDS ON THE SLOW RAMP
* Crossings are taken on the ramp itself, since each stroke spikes vbb by a few mV.
meas tran slow_off when v(pump_req)=vdd_cs/2 fall=1 from=100n to=1800n
meas tran slow_on when v(pump_req)=vdd_cs/2 rise=1 from=1800n to=3500n
meas tran lower_v find v(ramp) at=slow_off
meas tran upper_v find v(ramp) at=slow_on

* DELAYS ON THE 0.25 MV/NS RAMP
meas tran cross_down when v(ramp)=lower_v fall=1 from=3500n to=3800n
meas tran req_off when v(pump_req)=vdd_cs/2 fall=1 from=3500n to=3800n
meas tran cross_up when v(ramp)=upper_v rise=1 from=3800n to=4100n
meas tran stroke_on when v(phi_pass)=vdd_cs/2 rise=1 from=cross_up to=4100n
let off_delay_ns = (req_off - cross_down) * 1e9
let delay_ns = (stroke_on - cross_up) * 1e9
let hysteresis_mv = (upper_v - lower_v) * 1000
print off_delay_ns delay_ns hysteresis_mv
.endc
.end
