clock_driver: phases, dead times, runt and park

* SUPPLIES
* Buffers and load inverters run from vlogic, so i(Vdut) is the block alone.
Vdut vcc_dut 0 {vdd}
Vlogic vlogic 0 {vdd}

* CLOCK
* Period 20 ns. The high phase that starts at 90 ns lasts 0.3 ns (runt).
Vclk clk_source 0 PWL(0 0
+ 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0
+ 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0
+ 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0
+ 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0
+ 90n 0 90.1n {vdd} 90.3n {vdd} 90.4n 0
+ 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0
+ 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0
+ 150n 0 150.1n {vdd} 160n {vdd} 160.1n 0
+ 170n 0 170.1n {vdd} 180n {vdd} 180.1n 0
+ 190n 0 190.1n {vdd} 200n {vdd} 200.1n 0
+ 210n 0 210.1n {vdd} 220n {vdd} 220.1n 0
+ 230n 0 230.1n {vdd} 240n {vdd} 240.1n 0
+ 250n 0 250.1n {vdd} 260n {vdd} 260.1n 0
+ 270n 0 270.1n {vdd} 280n {vdd} 280.1n 0
+ 290n 0 290.1n {vdd} 300n {vdd} 300.1n 0
+ 310n 0 310.1n {vdd} 320n {vdd} 320.1n 0)
Xbuf_clk clk_source 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_2

* CONTROLS
* pump_req low from 142 to 202 ns, en low from 235 to 285 ns, pd high from 284 ns
Vreq req_source 0 PWL(0 {vdd} 142n {vdd} 142.1n 0 202n 0 202.1n {vdd})
Ven en_source 0 PWL(0 {vdd} 235n {vdd} 235.1n 0 285n 0 285.1n {vdd})
Vpd pd_source 0 PWL(0 0 284n 0 284.1n {vdd})
Xbuf_req req_source 0 0 vlogic vlogic req_drive sky130_fd_sc_hd__buf_2
Rreq req_drive pump_req 20k
Xbuf_en en_source 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
Xbuf_pd pd_source 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
Xdut vcc_dut 0 clk en pd pump_req phi_clamp phi_pump phi_pass clk_buf clock_driver
* the level detector's clock pin and its route, as in vbb_generator
Cclk_buf_load clk_buf 0 20f      $ load estimate

* PUMP STAGE LOADS
* The top plate stands for N3 and is grounded here.
XCpump 0 phi_pump sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1
Cpump_plate phi_pump 0 50f       $ bottom plate and wire estimate
Cclamp_wire phi_clamp 0 35f      $ load estimate
Xload_clamp phi_clamp 0 0 vlogic vlogic clamp_out sky130_fd_sc_hd__inv_1
Cpass_wire phi_pass 0 35f        $ load estimate
Xload_pass phi_pass 0 0 vlogic vlogic pass_out sky130_fd_sc_hd__inv_1

* ANALYSIS
.control
save clk phi_clamp phi_pass phi_pump xdut.pulldown_gate xdut.pullup_gate vcc_dut i(Vdut)
tran 50p 320n

* THRESHOLDS
let level = v(vcc_dut)[0]
let half = level/2
let low = 0.1*level
let high = 0.9*level

* DEAD TIMES
* Every whole cycle is measured, including the first after the runt and the one cut short by en.
let dead_rise_ns = 100
let dead_fall_ns = 100
foreach start 29n 49n 69n 109n 129n 209n 229n
  meas tran rise_gap TRIG v(phi_clamp) VAL=$&half RISE=1 TD=$start TARG v(phi_pass) VAL=$&half RISE=1 TD=$start
  let dead_rise_ns = (dead_rise_ns + 1e9*rise_gap - abs(dead_rise_ns - 1e9*rise_gap))/2
end
foreach start 39n 59n 79n 119n 139n 219n 239n
  meas tran fall_gap TRIG v(phi_pass) VAL=$&half FALL=1 TD=$start TARG v(phi_clamp) VAL=$&half FALL=1 TD=$start
  let dead_fall_ns = (dead_fall_ns + 1e9*fall_gap - abs(dead_fall_ns - 1e9*fall_gap))/2
end
let dead_min_ns = (dead_rise_ns + dead_fall_ns - abs(dead_rise_ns - dead_fall_ns))/2

* PUMP EDGES
meas tran fall_edge TRIG v(phi_pump) VAL=$&high FALL=1 TD=49n TARG v(phi_pump) VAL=$&low FALL=1 TD=49n
meas tran rise_edge TRIG v(phi_pump) VAL=$&low RISE=1 TD=59n TARG v(phi_pump) VAL=$&high RISE=1 TD=59n
let pump_fall_ns = 1e9*fall_edge
let pump_rise_ns = 1e9*rise_edge

* PUMP DRIVER DELAYS
meas tran pulldown_delay TRIG v(phi_pass) VAL=$&half RISE=1 TD=49n TARG v(xdut.pulldown_gate) VAL=$&half RISE=1 TD=49n
meas tran pullup_delay TRIG v(phi_clamp) VAL=$&half FALL=1 TD=59n TARG v(xdut.pullup_gate) VAL=$&half FALL=1 TD=59n
let pulldown_delay_ns = 1e9*pulldown_delay
let pullup_delay_ns = 1e9*pullup_delay

* HALF PERIODS
meas tran first_half TRIG v(clk) VAL=$&half RISE=1 TD=49n TARG v(phi_pump) VAL=$&low FALL=1 TD=49n
meas tran second_half TRIG v(clk) VAL=$&half FALL=1 TD=59n TARG v(phi_pump) VAL=$&high RISE=1 TD=59n
let half_period_ns = 1e9*(first_half + second_half + abs(first_half - second_half))/2

* RUNT
* runt_seen shows that the runt reached the phase generator at all.
meas tran runt_clamp MAX v(phi_clamp) FROM=85n TO=109n
meas tran runt_pass MAX v(phi_pass) FROM=85n TO=109n
let runt_seen = runt_clamp gt half
let runt_swallowed = runt_pass lt low

* PARK
meas tran park_clamp MAX v(phi_clamp) FROM=260n TO=284n
meas tran park_pass MAX v(phi_pass) FROM=260n TO=284n
meas tran park_pump MIN v(phi_pump) FROM=260n TO=284n
let parked_ok = (park_clamp lt low) and (park_pass lt low) and (park_pump gt high)

* SUPPLY CURRENT
meas tran run_current AVG i(Vdut) FROM=30n TO=90n
meas tran idle_current AVG i(Vdut) FROM=160n TO=200n
meas tran pd_current AVG i(Vdut) FROM=295n TO=315n
let supply_ua = -1e6*run_current
let idle_ua = -1e6*idle_current
let pd_na = -1e9*pd_current

* FIGURES
print dead_min_ns dead_rise_ns dead_fall_ns
print pump_fall_ns pump_rise_ns half_period_ns
print pulldown_delay_ns pullup_delay_ns
print runt_seen runt_swallowed parked_ok
print supply_ua idle_ua pd_na
.endc

.end
