* regulation: whole generator from vbb near the threshold, load iload
.csparam iload_cs={iload}
* The latch decides on a few mV; with the default truncation-error control the step
* grows past it and the decision is lost (doc/failures.rst).
.option trtol=1
* With some mismatch samples ngspice's first Newton attempt at the operating point
* overflowed in a res_xhigh_po expression, and the error fails the run. Gmin stepping
* from the start avoids it.
.option noopiter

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
* Under load vbb starts just below the falling trip point. At no load it starts above the
* rising one, so that the first burst, which the post step skips, comes at once.
.ic v(vbb)={iload > 0 ? -1.21 : -1.17}
* res_xhigh_po can settle the divider at a false operating point at some corners. The
* dotted names are the schematic's, the others the flat extracted core's; ngspice ignores
* the pair that does not exist.
.nodeset v(xgen.x_core.x_detector.tap)=0 v(xgen.x_core.x_detector.divider_top)=1.2
.nodeset v(xgen.x_core.x_detector_tap)=0 v(xgen.x_core.x_detector_divider_top)=1.2

* BURST COUNTER
* A three-bit count, in XSPICE digital parts, of the request's rising edges after the
* first 200 ns: by then the first burst, which the post step skips, has begun, and the
* counter is held in reset until then, so a request already high then counts nothing. A
* bridge with thresholds at 0.6 and 1.2 V and three toggle flip-flops; timer starts 100 ns
* after the fourth edge, so the record holds the first burst and four more.
breq_copy req_copy 0 v = v(xgen.pump_req)
vcount_reset count_reset 0 pwl(0 1.8 200n 1.8 201n 0)
abridge [req_copy count_reset] [req_d reset_d] count_bridge
.model count_bridge adc_bridge(in_low=0.6 in_high=1.2)
apull one count_pullup
.model count_pullup d_pullup
acount_0 one req_d null reset_d bit_0 bit_0_b count_tff
acount_1 one bit_0_b null reset_d bit_1 bit_1_b count_tff
acount_2 one bit_1_b null reset_d bit_2 bit_2_b count_tff
.model count_tff d_tff
adac [bit_2] [bit_2_v] count_dac
.model count_dac dac_bridge(out_low=0 out_high=1)
btimer 0 timer i = v(bit_2_v) > 0.5 ? 1e7 : 0
ctimer timer 0 1
rtimer timer 0 1g

.control
* Under load: three limit cycles at the slowest rise, set by load and the 1 uA divider,
* for up to 80 mV of hysteresis and strokes. At no load the cycle is slowest and set by
* the detector's hysteresis, so the record ends 100 ns after the fourth request that
* follows the first burst, or at 30 us. That gives the post step three whole limit cycles
* after the skipped first burst, or two where a request starts no burst of its own.
if iload_cs > 0
  let tstop = 0.6u + 3 * 100p * 80m / (iload_cs + 1u)
  if tstop > 12u
    let tstop = 12u
  end
else
  let tstop = 30u
  stop when v(timer) > 1
end
save v(vbb) v(xgen.phi_pass) vcc#branch vcc_bench#branch v(timer)
tran 1n $&tstop
let phase = v(xgen.phi_pass)
let isupply = -vcc#branch
let ibench = -vcc_bench#branch
write regulation.raw v(vbb) phase isupply ibench
.endc
.end
