Loop: vbb_core and the clock driver on slow and 0.25 mV/ns vbb ramps, delay to the next stroke at eight clock phases
.csparam vdd_cs={vdd}
* The latch decides on a few mV; with the default truncation-error control the step
* grows past it and the decision is lost (doc/failures.rst).
.option trtol=1
* At tt on the extracted core ngspice's first Newton attempt at the operating point
* overflowed in a res_xhigh_po expression, and the error fails the run. Gmin stepping
* from the start finds the same point.
.option noopiter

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
xcore vcc 0 vbb vref bias_p en pd clk_buf phi_clamp phi_pump phi_pass pump_req vbb_core
* res_xhigh_po can settle the divider at a false operating point hundreds of volts
* away at some corners, so its two inner nets are guided there.
.nodeset v(xcore.x_detector.tap)=0 v(xcore.x_detector.divider_top)=1.2

xclock vcc 0 clk en pd pump_req phi_clamp phi_pump phi_pass clk_buf clock_driver
c_phi_clamp_route phi_clamp 0 10f
c_phi_pass_route phi_pass 0 10f
c_phi_pump_route phi_pump 0 20f
c_pump_req_route pump_req 0 5f
c_clk_buf_route clk_buf 0 10f

* WELL RAMPS
* First run (fast=0): a slow triangle (0.0375 mV/ns) for the thresholds, stopped at
* 3100 ns, once the rising crossing and its stroke are past. Second run (fast=1): eight
* pairs of 0.25 mV/ns ramps over 60 mV, down and up, 602.5 ns apart. Each pair starts
* 2.5 ns later against the 20 ns clock than the one before, so the upper crossings fall
* at eight phases spread evenly over one period. The well is forced through 10 ohm so
* that the strokes do not move it.
.param fast=0 full=1
.csparam full_cs={full}
vslow ramp fast_ramp pwl(0 '(1-fast)*-1.17' 100n '(1-fast)*-1.17' 1700n '(1-fast)*-1.23'
+ 1800n '(1-fast)*-1.23' 3400n '(1-fast)*-1.17')
vfast fast_ramp 0 pwl(0 '-1.17*fast' 100n '-1.17*fast' 340n '-1.23*fast' 380n '-1.23*fast'
+ 620n '-1.17*fast' 702.5n '-1.17*fast' 942.5n '-1.23*fast' 982.5n '-1.23*fast'
+ 1222.5n '-1.17*fast' 1305n '-1.17*fast' 1545n '-1.23*fast' 1585n '-1.23*fast'
+ 1825n '-1.17*fast' 1907.5n '-1.17*fast' 2147.5n '-1.23*fast' 2187.5n '-1.23*fast'
+ 2427.5n '-1.17*fast' 2510n '-1.17*fast' 2750n '-1.23*fast' 2790n '-1.23*fast'
+ 3030n '-1.17*fast' 3112.5n '-1.17*fast' 3352.5n '-1.23*fast' 3392.5n '-1.23*fast'
+ 3632.5n '-1.17*fast' 3715n '-1.17*fast' 3955n '-1.23*fast' 3995n '-1.23*fast'
+ 4235n '-1.17*fast' 4317.5n '-1.17*fast' 4557.5n '-1.23*fast' 4597.5n '-1.23*fast'
+ 4837.5n '-1.17*fast' 4920n '-1.17*fast')
rwell ramp vbb 10

.control
save v(vbb) v(ramp) v(pump_req) v(phi_pass) v(clk)
tran 0.5n 3100n 0 0.1n

* THRESHOLDS ON THE SLOW RAMP
* Crossings are taken on the ramp itself, since each stroke spikes vbb by a few mV.
meas tran slow_off when v(pump_req)=vdd_cs/2 fall=1 from=100n to=1800n
meas tran slow_on when v(pump_req)=vdd_cs/2 rise=1 from=1800n to=3100n
meas tran lower_v find v(ramp) at=slow_off
meas tran upper_v find v(ramp) at=slow_on
let hysteresis_mv = (upper_v - lower_v) * 1000

* STROKE AFTER ITS RISING EDGE
* From the generator's clk pin to pass turn-on, for the model.
meas tran stroke_first when v(phi_pass)=vdd_cs/2 rise=1 from=slow_on
meas tran stroke_edge when v(clk)=vdd_cs/2 rise=last from=slow_on to=stroke_first
let stroke_ns = (stroke_first - stroke_edge) * 1e9
set lower_level = $&lower_v
set upper_level = $&upper_v
set hysteresis = $&hysteresis_mv
set stroke_time = $&stroke_ns
* full=0 stops here, with the thresholds and the stroke time that the model takes.
if full_cs = 0
  print lower_v
  print upper_v
  print hysteresis_mv
  print stroke_ns
  quit
end

* FAST RAMPS
* Both runs take steps of at most 0.1 ns: with 0.5 ns steps the latch's decisions came
* out up to two periods early or late at ff_hot (doc/failures.rst).
alterparam fast = 1
reset
tran 0.5n 4920n 0 0.1n
let lower_v = $lower_level
let upper_v = $upper_level
let hysteresis_mv = $hysteresis
let stroke_ns = $stroke_time

* DELAYS AT EIGHT CLOCK PHASES
let t_off = vector(8)
let t_on = vector(8)
let stroke_delay = vector(8)
foreach phase 0 1 2 3 4 5 6 7
  let down_from = 100n + $phase * 602.5n
  let up_from = down_from + 260n
  let up_to = down_from + 600n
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
print delay_ns
print delay_best_ns
print t_on_ns
print t_off_ns
print hysteresis_mv
print stroke_ns
.endc
.end
