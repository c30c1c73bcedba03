* power: whole generator from its four leaves, one supply source per block, load iload
.csparam iload_cs={iload}
* The latch decides on a few mV; with the default truncation-error control the step
* grows past it and the decision is lost (doc/failures.rst).
.option trtol=1

* SUPPLIES AND REFERENCES
vcc_pump vcc_pump 0 {vdd}
vcc_detector vcc_detector 0 {vdd}
vcc_clock vcc_clock 0 {vdd}
vcc_mirror vcc_mirror 0 {vdd}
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
* The wiring of vbb_core and vbb_generator, with the leaves on their own supplies
xpump vcc_pump 0 vbb phi_clamp phi_pump phi_pass pump_stage
xdetector vcc_detector 0 vref vbb bias_p en pd clk_buf pump_req level_detector
xclock vcc_clock 0 clk en pd pump_req phi_clamp phi_pump phi_pass clk_buf clock_driver
xmirror vcc_mirror 0 ibias pd bias_p bias_mirror

* wire load estimates
c_phi_clamp_route phi_clamp 0 10f
c_phi_pass_route phi_pass 0 10f
c_phi_pump_route phi_pump 0 20f
c_pump_req_route pump_req 0 5f
c_bias_route bias_p 0 5f
c_clk_buf_route clk_buf 0 10f

* WELL AND LEAKAGE
xwell vbb 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1
iload 0 vbb {iload}
.ic v(vbb)=-1.21
* res_xhigh_po can settle the divider at a false operating point at some corners
.nodeset v(xdetector.tap)=0 v(xdetector.divider_top)=1.2

.control
* three limit cycles at the slowest rise, as in the regulation bench
let tstop = 0.6u + 3 * 100p * 80m / (iload_cs + 1u)
if tstop > 12u
  let tstop = 12u
end
save v(vbb) v(phi_pass) vcc_pump#branch vcc_detector#branch vcc_clock#branch vcc_mirror#branch vcc_bench#branch
tran 1n $&tstop
let phase = v(phi_pass)
let ipump = -vcc_pump#branch
let idetector = -vcc_detector#branch
let iclock = -vcc_clock#branch
let imirror = -vcc_mirror#branch
let ibench = -vcc_bench#branch
write power.raw v(vbb) phase ipump idetector iclock imirror ibench
.endc
.end
