* pump stage, driven by kit buffers, into the 100 pF well
.param vstart=0
vcc vcc 0 {vdd}

* PHASES
* 50 MHz, clamp off at 0, pass on at 1 ns, pump pulled down from 1.5 ns,
* pass off at 10 ns, clamp on at 11 ns, pump pulled up from 11.5 ns
vclamp clamp_in 0 pulse(0 {vdd} 20n 0.2n 0.2n 10.8n 20n)
vpass pass_in 0 pulse(0 {vdd} 21n 0.2n 0.2n 8.8n 20n)
vpump pump_in 0 pulse({vdd} 0 21.5n 0.2n 0.2n 9.8n 20n)
vfloat float_in 0 pulse(0 {vdd} 20n 0.2n 0.2n 1.3n 10n)
xbclamp clamp_in 0 0 vcc vcc phi_clamp sky130_fd_sc_hd__buf_2
xbpass pass_in 0 0 vcc vcc phi_pass sky130_fd_sc_hd__buf_2
xbpump pump_in float_in 0 0 vcc vcc phi_pump sky130_fd_sc_hd__ebufn_4

* DEVICE UNDER TEST
x1 vcc 0 vbb phi_clamp phi_pump phi_pass pump_stage

* WELL
xwell vbb 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1
.ic v(vbb)={vstart}

.control
tran 50p 140n
let below = v(vbb) - v(x1.n3)
let above = v(x1.n3)
meas tran n3_below_vbb_v max below from=20n to=140n
meas tran n3_above_well_v max above from=20n to=140n
meas tran clamp_gate_low_v min v(x1.clamp_gate) from=100n to=120n
let pass_boost = v(x1.pass_gate) - v(vbb)
meas tran pass_gate_high_v max pass_boost from=100n to=120n
meas tran vbb_start find v(vbb) at=100.9n
meas tran vbb_peak max v(vbb) from=100.9n to=104n
let vbb_lift_mv = (vbb_peak - vbb_start) * 1000
print vbb_lift_mv
meas tran vbb_before find v(vbb) at=100n
meas tran vbb_after find v(vbb) at=120n
let stroke_pc = (vbb_before - vbb_after) * 100
print stroke_pc
.endc
.end
