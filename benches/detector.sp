Level detector of vbb_core with the bias mirror: trip points, divider tracking and comparator delay, pump at rest

.param mode=0 vmid=-1.2 vhigh=-1.17

* SUPPLIES AND INPUTS
vcc vcc 0 {vdd}
vref_src vref_src 0 1.2
rref vref_src vref 1k
ven_in en_in 0 {vdd}
vpd_in pd_in 0 0
xen_buf en_in 0 0 vcc vcc en sky130_fd_sc_hd__buf_1
xpd_buf pd_in 0 0 vcc vcc pd sky130_fd_sc_hd__buf_1

* BIAS
isink_ref vcc sink_gate 1u
xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink ibias sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror vcc 0 ibias pd bias_p bias_mirror

* PUMP PHASES AT REST
* phi_clamp low, phi_pump high and phi_pass low hold N3 at ground through the clamp.
vclamp_in clamp_in 0 0
vpump_in pump_in 0 {vdd}
vpass_in pass_in 0 0
xclamp_buf clamp_in 0 0 vcc vcc phi_clamp sky130_fd_sc_hd__buf_2
xpump_buf pump_in 0 0 vcc vcc phi_pump sky130_fd_sc_hd__buf_2
xpass_buf pass_in 0 0 vcc vcc phi_pass sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
.include ../spice/vbb_core.spice
xcore vcc 0 vbb vref bias_p en pd phi_clamp phi_pump phi_pass pump_req vbb_core
* res_xhigh_po can settle the divider at a false operating point hundreds of volts
* away at some corners, so its two inner nets are guided there.
.nodeset v(xcore.x_detector.tap)=0 v(xcore.x_detector.divider_top)=1.2


* LATCH INPUT OF THE CLOCK DRIVER
cload pump_req 0 10f
xlatch pump_req 0 0 vcc vcc latch_in sky130_fd_sc_hd__inv_1

* WELL
vramp ramp 0 pwl(0 '(1-mode)*-1.17' 100n '(1-mode)*-1.17' 400n '(1-mode)*-1.23'
+ 500n '(1-mode)*-1.23' 800n '(1-mode)*-1.17')
vstep well_src ramp pwl(0 'mode*vhigh' 50n 'mode*vhigh' 80n 'mode*vmid' 150n 'mode*vmid'
+ 151n 'mode*(vmid-0.02)' 250n 'mode*(vmid-0.02)' 280n 'mode*vmid' 350n 'mode*vmid'
+ 351n 'mode*(vmid+0.02)' 450n 'mode*(vmid+0.02)' 480n 'mode*vmid' 550n 'mode*vmid'
+ 551n 'mode*(vmid-0.01)' 650n 'mode*(vmid-0.01)')
rwell well_src vbb 10
xwell vbb 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1 m=1

.control
save v(vbb) v(pump_req) v(vref) v(xcore.x_detector.tap) v(vcc) i(vref_src)

* RAMP
tran 1n 800n
let half = v(vcc)[0]/2
meas tran trip_fall_v find v(vbb) when v(pump_req)=$&half fall=1
meas tran trip_rise_v find v(vbb) when v(pump_req)=$&half rise=1
let hyst_mv = (trip_rise_v - trip_fall_v)*1000
let trip_error_mv = (trip_fall_v + 1.2)*1000
meas tran ivref_avg avg i(vref_src) from=100n to=800n
let ivref_ua = -ivref_avg*1e6
let tap_error = abs(v(xcore.x_detector.tap) - (v(vref) + v(vbb))/2)
meas tran tap_error_max max tap_error from=100n to=800n
let tap_error_mv = tap_error_max*1000
let middle = (trip_fall_v + trip_rise_v)/2
let high = trip_rise_v + 0.01
print trip_fall_v trip_rise_v hyst_mv trip_error_mv ivref_ua tap_error_mv

* STEPS
* Start from the middle of the hysteresis measured on the ramp, so the 20 mV steps
* cross a threshold at every corner. A last 10 mV step down gives the fall delay at a
* smaller overdrive, as after a stroke that only just crosses.
alterparam vmid = $&middle
alterparam vhigh = $&high
alterparam mode = 1
reset
tran 0.2n 650n
let half = v(vcc)[0]/2
meas tran comp_fall_s trig at=150.5n targ v(pump_req) val=$&half fall=1
meas tran comp_rise_s trig at=350.5n targ v(pump_req) val=$&half rise=1
meas tran small_fall when v(pump_req)=$&half fall=1 from=550.5n
let comp_delay_ns = comp_fall_s*1e9
let comp_rise_delay_ns = comp_rise_s*1e9
let comp_small_delay_ns = (small_fall - 550.5n)*1e9
meas tran tap_before find v(xcore.x_detector.tap) at=150n
meas tran tap_after find v(xcore.x_detector.tap) at=250n
let tap_95 = tap_before + 0.95*(tap_after - tap_before)
meas tran tap_settle_s when v(xcore.x_detector.tap)=$&tap_95 fall=1 from=150n
let step_delay_ns = (tap_settle_s - 150.5n)*1e9

print step_delay_ns comp_delay_ns comp_rise_delay_ns comp_small_delay_ns
.endc
.end
