Loop: vbb_core and the clock driver on slow and 0.25 mV/ns vbb ramps, delay to the next stroke at eight clock phases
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
.include ../spice/vbb_core.spice
xcore vcc 0 vbb vref bias_p en pd phi_clamp phi_pump phi_pass pump_req vbb_core
* res_xhigh_po can settle the divider at a false operating point hundreds of volts
* away at some corners, so its two inner nets are guided there.
.nodeset v(xcore.x_detector.tap)=0 v(xcore.x_detector.divider_top)=1.2

xclock vcc 0 clk en pd pump_req phi_clamp phi_pump phi_pass clock_driver
c_phi_clamp_route phi_clamp 0 10f
c_phi_pass_route phi_pass 0 10f
c_phi_pump_route phi_pump 0 20f
c_pump_req_route pump_req 0 5f

* WELL RAMPS
* Slow triangle first (0.025 mV/ns) for the thresholds, then eight pairs of 0.25 mV/ns
* ramps, down and up, 402.5 ns apart. Each pair starts 2.5 ns later against the 20 ns
* clock than the one before, so the upper crossings fall at eight phases spread evenly
* over one period. The well is forced through 10 ohm so that the strokes do not move it.
vramp ramp 0 pwl(0 -1.18 100n -1.18 1700n -1.22 1800n -1.22 3400n -1.18
+ 3500n -1.18 3660n -1.22 3700n -1.22 3860n -1.18
+ 3902.5n -1.18 4062.5n -1.22 4102.5n -1.22 4262.5n -1.18
+ 4305n -1.18 4465n -1.22 4505n -1.22 4665n -1.18
+ 4707.5n -1.18 4867.5n -1.22 4907.5n -1.22 5067.5n -1.18
+ 5110n -1.18 5270n -1.22 5310n -1.22 5470n -1.18
+ 5512.5n -1.18 5672.5n -1.22 5712.5n -1.22 5872.5n -1.18
+ 5915n -1.18 6075n -1.22 6115n -1.22 6275n -1.18
+ 6317.5n -1.18 6477.5n -1.22 6517.5n -1.22 6677.5n -1.18 6720n -1.18)
rwell ramp vbb 10

.control
save v(vbb) v(ramp) v(pump_req) v(phi_pass)
tran 0.5n 6720n

* THRESHOLDS ON THE SLOW RAMP
* Crossings are taken on the ramp itself, since each stroke spikes vbb by a few mV.
meas tran slow_off when v(pump_req)=vdd_cs/2 fall=1 from=100n to=1800n
meas tran slow_on when v(pump_req)=vdd_cs/2 rise=1 from=1800n to=3500n
meas tran lower_v find v(ramp) at=slow_off
meas tran upper_v find v(ramp) at=slow_on
let hysteresis_mv = (upper_v - lower_v) * 1000

* DELAYS AT EIGHT CLOCK PHASES
let t_off = vector(8)
let t_on = vector(8)
let stroke_delay = vector(8)
foreach phase 0 1 2 3 4 5 6 7
  let down_from = 3500n + $phase * 402.5n
  let up_from = down_from + 200n
  let up_to = down_from + 400n
  meas tran cross_down_$phase when v(ramp)=lower_v fall=1 from=$&down_from to=$&up_from
  meas tran req_off_$phase when v(pump_req)=vdd_cs/2 fall=1 from=$&down_from to=$&up_from
  meas tran cross_up_$phase when v(ramp)=upper_v rise=1 from=$&up_from to=$&up_to
  meas tran req_on_$phase when v(pump_req)=vdd_cs/2 rise=1 from=$&up_from to=$&up_to
  meas tran stroke_$phase when v(phi_pass)=vdd_cs/2 rise=1 from=$&up_from to=$&up_to
  let t_off[$phase] = req_off_$phase - cross_down_$phase
  let t_on[$phase] = req_on_$phase - cross_up_$phase
  let stroke_delay[$phase] = stroke_$phase - cross_up_$phase
end
let t_off_ns = vecmax(t_off) * 1e9
let t_on_ns = vecmax(t_on) * 1e9
let delay_ns = vecmax(stroke_delay) * 1e9
let delay_best_ns = vecmin(stroke_delay) * 1e9
print delay_ns delay_best_ns t_on_ns t_off_ns hysteresis_mv
.endc
.end
