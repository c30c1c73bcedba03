* regulation: whole generator from vbb near the threshold, load iload
.csparam iload_cs={iload}

* SUPPLY AND REFERENCES
vcc vcc 0 {vdd}
vref_src vref_in 0 1.2
rref vref_in vref 1k

* BIAS SINK
isink_ref vcc sink_gate 1u
xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink ibias sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLOCK AND CONTROLS
vclk clk_in 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
ven en_in 0 {vdd}
vpd pd_in 0 0
xbclk clk_in 0 0 vcc vcc clk sky130_fd_sc_hd__buf_2
xben en_in 0 0 vcc vcc en sky130_fd_sc_hd__buf_2
xbpd pd_in 0 0 vcc vcc pd sky130_fd_sc_hd__buf_2

* GENERATOR
* The blocks are placed here as vbb_generator places them, each fed through its
* own sense source, so that the supply current can be split by block.
vsense_pump vcc vcc_pump 0
vsense_clock vcc vcc_clock 0
vsense_detector vcc vcc_detector 0
x_pump vcc_pump 0 vbb phi_clamp phi_pump phi_pass pump_stage
x_detector vcc_detector 0 vref vbb bias_p en pd pump_req level_detector
x_clock vcc_clock 0 clk en pd pump_req phi_clamp phi_pump phi_pass clock_driver
x_bias vcc_detector 0 ibias pd bias_p bias_mirror
c_vbb_route vbb 0 30f
c_phi_clamp_route phi_clamp 0 10f
c_phi_pass_route phi_pass 0 10f
c_phi_pump_route phi_pump 0 20f
c_pump_req_route pump_req 0 5f
c_bias_route bias_p 0 5f

* WELL AND LEAKAGE
xwell vbb 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1
iload 0 vbb {iload}
.ic v(vbb)=-1.19

.control
* three limit cycles at the slowest rise, set by load and the 1 uA divider
let tstop = 0.6u + 3 * 100p * 40m / (iload_cs + 1u)
if tstop > 12u
  let tstop = 12u
end
save v(vbb) v(phi_pass) vcc#branch vsense_pump#branch vsense_clock#branch vsense_detector#branch
tran 1n $&tstop
let phase = v(phi_pass)
let isupply = -vcc#branch
let i_coupling = vsense_pump#branch
let i_clock = vsense_clock#branch
let i_detector = vsense_detector#branch
write regulation.raw v(vbb) phase isupply i_coupling i_clock i_detector
.endc
.end
