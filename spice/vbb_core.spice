.subckt vbb_core vcc vss vbb vref bias_p en pd clk phi_clamp phi_pump phi_pass pump_req
x_pump vcc vss vbb phi_clamp phi_pump phi_pass pump_stage
x_detector vcc vss vref vbb bias_p en pd clk pump_req level_detector

.ends vbb_core
