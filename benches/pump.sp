Pump stage: strokes of vbb_core from vbb = vstart into the 100 pF well, driven by the clock driver
.param vstart=0
.csparam vdd_cs={vdd}

* SUPPLIES AND INPUTS
vcc vcc 0 {vdd}
vclk_in clk_in 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
vreq_in req_in 0 {vdd}
ven_in en_in 0 {vdd}
vpd_in pd_in 0 0
xclk_buf clk_in 0 0 vcc vcc clk sky130_fd_sc_hd__buf_2
xreq_buf req_in 0 0 vcc vcc req sky130_fd_sc_hd__buf_2
xen_buf en_in 0 0 vcc vcc en sky130_fd_sc_hd__buf_2
xpd_buf pd_in 0 0 vcc vcc pd sky130_fd_sc_hd__buf_2
* the detector's weak output stage
rreq req pump_req 20k
vref_src vref_src 0 1.2
rref vref_src vref 1k

* DETECTOR BIAS
* A 4/4 PMOS diode, as in the bias mirror, takes the 1 uA bench current. The core's own
* request only loads the latch input copy, since the bench forces the clock driver's.
isink bias_p 0 1u
xdiode bias_p bias_p vcc vcc sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreq_load core_req 0 0 vcc vcc core_req_b sky130_fd_sc_hd__inv_1

* DRIVER AND PUMP
xclock vcc 0 clk en pd pump_req phi_clamp phi_pump phi_pass clk_buf clock_driver
.include ../spice/vbb_core.spice
xcore vcc 0 vbb vref bias_p en pd clk_buf phi_clamp phi_pump phi_pass core_req vbb_core
c_phi_clamp_route phi_clamp 0 10f
c_phi_pass_route phi_pass 0 10f
c_phi_pump_route phi_pump 0 20f
c_clk_buf_route clk_buf 0 10f

* WELL
xwell vbb 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1
* The divider starts where vref and vbb put it. Left to the operating point, the
* res_xhigh_po units can settle at thousands of volts and drive vbb positive.
.ic v(vbb)={vstart} v(xcore.x_detector.tap)={(1.2 + vstart) / 2} v(xcore.x_detector.divider_top)=1.2

.control
save v(vbb) v(xcore.x_pump.n3) v(xcore.x_pump.clamp_gate) v(xcore.x_pump.pass_gate) v(phi_pass)
save v(phi_pump) v(vcc) v(xclock.pullup_gate) v(xclock.pulldown_gate)
tran 0.1n 130n

* N3 EXCURSIONS
let below = v(vbb) - v(xcore.x_pump.n3)
meas tran n3_below_vbb_v max below from=20n to=130n
meas tran n3_above_well_v max v(xcore.x_pump.n3) from=20n to=130n

* GATE LEVELS
let pass_boost = v(xcore.x_pump.pass_gate) - v(vbb)
meas tran clamp_gate_low_v min v(xcore.x_pump.clamp_gate) from=100n to=125n
meas tran pass_gate_high_v max pass_boost from=100n to=125n

* PUMP DRIVER STRESS
* The top plate floats at both switch-overs and is kicked beyond the rails, so the
* output pair is 5 V devices. Largest of gate to drain, drain to source and gate to
* source over both devices.
let pullup_gd = abs(v(phi_pump) - v(xclock.pullup_gate))
let pullup_ds = abs(v(vcc) - v(phi_pump))
let pullup_gs = abs(v(vcc) - v(xclock.pullup_gate))
let pulldown_gd = abs(v(phi_pump) - v(xclock.pulldown_gate))
let pulldown_ds = abs(v(phi_pump))
let pulldown_gs = abs(v(xclock.pulldown_gate))
let pullup_pair = (pullup_gd + pullup_ds + abs(pullup_gd - pullup_ds))/2
let pullup_most = (pullup_pair + pullup_gs + abs(pullup_pair - pullup_gs))/2
let pulldown_pair = (pulldown_gd + pulldown_ds + abs(pulldown_gd - pulldown_ds))/2
let pulldown_most = (pulldown_pair + pulldown_gs + abs(pulldown_pair - pulldown_gs))/2
let driver_most = (pullup_most + pulldown_most + abs(pullup_most - pulldown_most))/2
meas tran driver_stress_v max driver_most from=20n to=130n
let above_rail = v(phi_pump) - v(vcc)
meas tran phi_pump_over_v max above_rail from=20n to=130n
meas tran phi_pump_low_v min v(phi_pump) from=20n to=130n

* LIFT AT PASS TURN-ON
meas tran pass_on when v(phi_pass)=vdd_cs/2 rise=4
let lift_from = pass_on - 0.5n
let lift_to = pass_on + 3n
meas tran vbb_ref find v(vbb) at=$&lift_from
meas tran vbb_peak max v(vbb) from=$&lift_from to=$&lift_to
let vbb_lift_mv = (vbb_peak - vbb_ref) * 1000

* STROKE CHARGE, MEAN OF FOUR
meas tran vbb_first find v(vbb) at=45n
meas tran vbb_last find v(vbb) at=125n
let stroke_pc = (vbb_first - vbb_last) * 100 / 4
let stroke_v = (vbb_first + vbb_last) / 2

* CHARGE TRANSFER
* Time from pass turn-on until vbb has fallen half a stroke below where it started
let half_stroke = vbb_ref - (vbb_first - vbb_last) / 8
meas tran transfer_half when v(vbb)=half_stroke fall=1 from=pass_on
let transfer_half_ns = (transfer_half - pass_on) * 1e9
print vbb_lift_mv stroke_pc stroke_v transfer_half_ns
.endc
.end
