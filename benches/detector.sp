Level detector of vbb_core with the bias mirror: trip points, divider tracking, sampling instant, decisions near balance and supply, pump at rest

.param mode=0 vhold=-1.2 voffset=0 tstep=100n full=1
.csparam full_cs={full}
.csparam vdd_cs={vdd}
* The latch decides on a few mV; with the default truncation-error control, or with
* steps of 0.5 ns, its decisions come out wrong (doc/failures.rst). Ramps run with steps
* of at most 0.1 ns.
.option trtol=1

* SUPPLIES AND INPUTS
* The core has its own supply, so that the detector's power is read apart from the bench.
vcc vcc 0 {vdd}
vcore vcc_core 0 {vdd}
vref_src vref_src 0 1.2
rref vref_src vref 1k
ven_in en_in 0 {vdd}
vpd_in pd_in 0 0
* The clock starts high, so that the latch starts in reset and the held decision as set.
vclk_in clk_in 0 pulse({vdd} 0 15n 0.1n 0.1n 9.9n 20n)
xen_buf en_in 0 0 vcc vcc en sky130_fd_sc_hd__buf_1
xpd_buf pd_in 0 0 vcc vcc pd sky130_fd_sc_hd__buf_1
xclk_buf clk_in 0 0 vcc vcc clk sky130_fd_sc_hd__buf_2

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
* vclk_pin carries the charge that the clock driver's buffer puts into the core's clk pin
* each period, which the detector's power counts as well.
vclk_pin clk clk_core 0
xcore vcc_core 0 vbb vref bias_p en pd clk_core phi_clamp phi_pump phi_pass pump_req vbb_core
* res_xhigh_po can settle the divider at a false operating point hundreds of volts
* away at some corners, so its two inner nets are guided there.
.nodeset v(xcore.x_detector.tap)=0 v(xcore.x_detector.divider_top)=1.2

* LATCH INPUT OF THE CLOCK DRIVER
cload pump_req 0 10f
xlatch pump_req 0 0 vcc vcc latch_in sky130_fd_sc_hd__inv_1

* WELL
* mode 0: slow triangle over both thresholds, 1.07 mV a period, for the trip points.
* mode 1: a 20 mV step down over 1 ns from tstep, for the tap's settling.
* mode 3: vbb held at vhold + voffset from the operating point on, with the held decision
* starting high, so that the divider has no step to settle from: after a step it settles
* over microseconds, as its resistors and capacitors divide in slightly different ratios.
vramp ramp 0 pwl(0 '(mode==0)*-1.16' 100n '(mode==0)*-1.16' 1600n '(mode==0)*-1.24'
+ 1700n '(mode==0)*-1.24' 3200n '(mode==0)*-1.16')
vstep step ramp pwl(0 '(mode==1)*(vhold+0.02)' {tstep} '(mode==1)*(vhold+0.02)' {tstep+1n} '(mode==1)*vhold')
vheld well_src step '(mode==3)*(vhold+voffset)'
rwell well_src vbb 10
xwell vbb 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1
* The held decision starts high (pump), as it is after vbb has come down from above.
.ic v(xcore.x_detector.hold)={vdd}

.control
save v(vbb) v(pump_req) v(vref) v(xcore.x_detector.tap) v(clk)
+ v(xcore.x_detector.set) v(xcore.x_detector.clear) i(vref_src) i(vcore) i(vclk_pin)

* MODEL FIGURES
* full=0 serves the model, which takes only the divider current and the sampling
* instant, so both are read over 15 periods with vbb held instead of over the 3.2 us
* triangle. The held level is the triangle's mean from 100 to 3200 ns, not -1.20 V: the
* model's 20 uA burst at ff_hot gains a second stroke when the current is 0.04% lower,
* and at -1.20 V it is 0.07% lower.
if full_cs = 0
  alterparam mode = 3
  alterparam vhold = -1.20129
  reset
  tran 0.1n 400n
  let half = vdd_cs/2
  meas tran ivref_avg avg i(vref_src) from=100n to=400n
  let ivref_ua = -ivref_avg*1e6
  meas tran clk_rise when v(clk)=half rise=1 from=200n
  meas tran sample_fall when v(clk)=half fall=1 from=clk_rise
  let sample_ns = (sample_fall - clk_rise)*1e9
  print ivref_ua
  print sample_ns

  * Preamplifier response: vbb steps 20 mV down, from above the lower threshold to below
  * it as a stroke takes it, centred 3.5 ns after the rising edge at 105.1 ns as a stroke's
  * transfer is. The edge's kick on the outputs then comes before the step, as in the loop.
  alterparam mode = 1
  alterparam vhold = -1.215
  alterparam tstep = 108.1n
  reset
  save v(xcore.x_detector.left) v(xcore.x_detector.right)
  tran 0.1n 134n
  let spread = v(xcore.x_detector.left) - v(xcore.x_detector.right)
  meas tran preamp_cross when spread=0 cross=1 from=108.6n
  let react_ns = (preamp_cross - 108.6n)*1e9
  print react_ns
  quit
end

* RAMP
tran 0.5n 3200n 0 0.1n
let half = vdd_cs/2
meas tran trip_fall_v find v(vbb) when v(pump_req)=half fall=1 from=105n
meas tran trip_rise_v find v(vbb) when v(pump_req)=half rise=1 from=105n
let hyst_mv = (trip_rise_v - trip_fall_v)*1000
let trip_error_mv = (trip_fall_v + 1.2)*1000
meas tran ivref_avg avg i(vref_src) from=100n to=3200n
let ivref_ua = -ivref_avg*1e6
let tap_error = abs(v(xcore.x_detector.tap) - (v(vref) + v(vbb))/2)
meas tran tap_error_max max tap_error from=100n to=3200n
let tap_error_mv = tap_error_max*1000

* detector supply, whole periods: the core's vcc and the charge into its clk pin, which
* the clock buffer draws from vcc on each rising edge
meas tran icore_avg avg i(vcore) from=105n to=3105n
let iclk_in = (i(vclk_pin) + abs(i(vclk_pin)))/2
meas tran iclk_avg avg iclk_in from=105n to=3105n
let clk_pin_uw = iclk_avg*vdd_cs*1e6
let supply_uw = -icore_avg*vdd_cs*1e6 + clk_pin_uw

* sampling instant after the rising edge at the core's clk pin
meas tran clk_rise when v(clk)=half rise=1 from=1000n
meas tran sample_fall when v(clk)=half fall=1 from=clk_rise
let sample_ns = (sample_fall - clk_rise)*1e9
* one figure a line, so that a threshold beyond the ramp leaves the others printed
print trip_fall_v
print trip_error_mv
print trip_rise_v
print hyst_mv
print ivref_ua
print tap_error_mv
print supply_uw
print clk_pin_uw
print sample_ns
set sample_time = $&sample_ns

* FALLING TRIP POINT FROM REST
* The latch's recent decisions move its trip point by a few mV on the drawn core, so the
* level for the hold below is found as the hold runs: vbb held from the operating point,
* the held decision high, and the request read after eight decisions. A bisection over
* 16 mV about the triangle's trip point, thirteen runs, finds the lowest level that keeps
* the request high to within 2 uV. Vectors belong to the run that made them, so the
* search keeps its bounds in variables, as offsets from the trip point in mV, which keep
* their digits in a variable's six. If the two ends do not bracket the trip point, the
* hold is not run and its figures are not printed.
set trip_v = $&trip_fall_v
set lower_mv = -2
set upper_mv = 14
alterparam vhold = $trip_v
alterparam mode = 3
set found = 1
alterparam voffset = 14m
reset
tran 0.1n 180n
let half = vdd_cs/2
meas tran req_upper find v(pump_req) at=175n
if req_upper < half
  set found = 0
end
alterparam voffset = -2m
reset
tran 0.1n 180n
let half = vdd_cs/2
meas tran req_lower find v(pump_req) at=175n
if req_lower > half
  set found = 0
end
if $found = 1
  repeat 13
    let middle = ($lower_mv + $upper_mv)/2
    set middle_mv = $&middle
    let middle_offset = middle*1m
    set middle_offset_v = $&middle_offset
    alterparam voffset = $middle_offset_v
    reset
    tran 0.1n 180n
    let half = vdd_cs/2
    meas tran req_middle find v(pump_req) at=175n
    if req_middle > half
      set upper_mv = $middle_mv
    else
      set lower_mv = $middle_mv
    end
  end
  let balance_mv = $upper_mv
  print balance_mv
  let upper_offset = balance_mv*1m
  set hold_offset_v = $&upper_offset
else
  echo "trip point from rest: the held request at trip_fall_v - 2 mV and + 14 mV does not bracket it; the hold is not run"
end

* STEP
alterparam vhold = -1.2
alterparam mode = 1
reset
tran 0.1n 130n
meas tran tap_before find v(xcore.x_detector.tap) at=100n
meas tran tap_after find v(xcore.x_detector.tap) at=120n
let tap_95 = tap_before + 0.95*(tap_after - tap_before)
meas tran tap_settle_s when v(xcore.x_detector.tap)=tap_95 fall=1 from=100n
let step_delay_ns = (tap_settle_s - 100.5n)*1e9
print step_delay_ns

if $found = 1
* HOLD NEAR BALANCE
* vbb stays at that level, so the held decision stays high and the first samples are
* within 2 uV of balance at vbb; later decisions move the trip point away. The tap's
* drift over the hold is printed at the sampling edges, so that the hold is seen to stay
* at its level; between edges the clock's kickback moves the tap by about 0.1 mV, the
* same in every period.
alterparam vhold = $trip_v
alterparam voffset = $hold_offset_v
alterparam mode = 3
reset
tran 0.1n 1145n
let half = vdd_cs/2
* each of 50 periods: sampling edge to a resolved latch, and to the next rising edge
let spread = abs(v(xcore.x_detector.set) - v(xcore.x_detector.clear))
let resolve = vector(50)
let tap_sampled = vector(50)
let period = 0
while period < 50
  let from = 105n + (period + 1)*20n
  meas tran edge_sample when v(clk)=half fall=1 from=$&from
  * a latch still unresolved a period after its sampling edge counts as a whole period
  let edge_limit = edge_sample + 20n
  let edge_resolved = edge_limit
  meas tran edge_resolved when spread=0.9*vdd_cs rise=1 from=$&edge_sample to=$&edge_limit
  meas tran tap_at_edge find v(xcore.x_detector.tap) at=edge_sample
  let resolve[period] = edge_resolved - edge_sample
  let tap_sampled[period] = tap_at_edge
  let period = period + 1
end
let resolve_max_ns = vecmax(resolve)*1e9
let tap_drift_uv = (vecmax(tap_sampled) - vecmin(tap_sampled))*1e6
let settle_ns = $sample_time + resolve_max_ns
meas tran req_low min v(pump_req) from=125n to=1125n
let req_high_min_v = req_low
print tap_drift_uv
print resolve_max_ns
print settle_ns
print req_high_min_v
end
.endc
.end
