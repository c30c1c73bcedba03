Charge account: one stroke of the metered clock driver and pump stage, vbb held at -1.20 V

* SUPPLIES
* The two blocks share vsupply, whose charge less the meters' is that of the wells and bodies.
* The bench's buffers have their own source.
vsupply vcc 0 {vdd}
vbench vcc_bench 0 {vdd}
vwell vbb 0 -1.2

* CLOCK AND CONTROLS
* The rising edges of clk are at 5 ns + k 20 ns, and the request moves only in high phases,
* while the latch is closed. The first stroke from the operating point pumps about 3.5 times
* a settled one, so two warm-up strokes at 25 and 45 ns come before the counted one at 165 ns.
vclk_in clk_in 0 pulse(0 {vdd} 5n 0.1n 0.1n 9.9n 20n)
vreq_in req_in 0 pwl(0 0 10n 0 10.1n {vdd} 50n {vdd} 50.1n 0 150n 0 150.1n {vdd} 170n {vdd} 170.1n 0)
ven_in en_in 0 {vdd}
vpd_in pd_in 0 0
xclk_buf clk_in 0 0 vcc_bench vcc_bench clk sky130_fd_sc_hd__buf_2
xreq_buf req_in 0 0 vcc_bench vcc_bench pump_req sky130_fd_sc_hd__buf_2
xen_buf en_in 0 0 vcc_bench vcc_bench en sky130_fd_sc_hd__buf_2
xpd_buf pd_in 0 0 vcc_bench vcc_bench pd sky130_fd_sc_hd__buf_2

* METERED BLOCKS
.include ../build/charge/clock_driver_metered.spice
.include ../build/charge/pump_stage_metered.spice
xclock vcc 0 clk en pd pump_req phi_clamp phi_pump phi_pass clk_buf clock_driver_metered
xpump vcc 0 vbb phi_clamp phi_pump phi_pass pump_stage_metered

* wire load estimates
c_phi_clamp_route phi_clamp 0 10f
c_phi_pass_route phi_pass 0 10f
c_phi_pump_route phi_pump 0 20f
c_clk_buf_route clk_buf 0 10f

.control
tran 0.1n 210n
let isupply = -vsupply#branch
let ipumped = -vwell#branch
let clock = v(clk)
let phase = v(phi_pass)
write charge.raw
.endc
.end
