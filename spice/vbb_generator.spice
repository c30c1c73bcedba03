.include vbb_core.spice

.subckt vbb_generator vcc vss vbb vref ibias clk en pd
x_core vcc vss vbb vref bias_p en pd clk_buf phi_clamp phi_pump phi_pass pump_req vbb_core
x_clock vcc vss clk en pd pump_req phi_clamp phi_pump phi_pass clk_buf clock_driver
x_bias vcc vss ibias pd bias_p bias_mirror

* wire load estimates
c_phi_clamp_route phi_clamp vss 10f
c_phi_pass_route phi_pass vss 10f
c_phi_pump_route phi_pump vss 20f
c_pump_req_route pump_req vss 5f
c_bias_route bias_p vss 5f
c_clk_buf_route clk_buf vss 10f
.ends vbb_generator
