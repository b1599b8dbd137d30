create_clock -name clk -period 10 [get_ports clk]
set_input_transition 0.1 [get_ports clk]

# CONVERTER OUTPUTS
# The latest settling plus 1 ns and the earliest change less 0.2 ns, over
# every corner and temperature end of the adc_ramp runs, rounded outwards to a
# 50 ps step that leaves at least 10 ps to spare (test logic design notes,
# Flow). All four come from the sign-off run in the working tree of commit
# 2ee82a4.
set_input_delay -clock clk -max 5.45 [get_ports {b[*]}]  ;# settles 4.4054 ns, ss_1v08_m40 at 85 C
set_input_delay -clock clk -min 1.05 [get_ports {b[*]}]  ;# changes 1.2874 ns, ff_1v32_85 at -40 C
set_input_delay -clock clk -max 4.80 [get_ports {t[*]}]  ;# settles 3.7865 ns, ss_1v08_m40 at 85 C
set_input_delay -clock clk -min 0.85 [get_ports {t[*]}]  ;# changes 1.0653 ns, ff_1v32_85 at -40 C
set_input_transition 0.2 [get_ports {b[*] t[*]}]  ;# taken as twice the benches' 100 ps clock edges

# ASYNCHRONOUS INPUTS
# test reaches only the two-flop synchroniser. rst_n is released with test
# low, when the gate is closed and the synchroniser holds 0 with 0 at its
# input, so no register can change at the edge after the release.
set_false_path -from [get_ports {test rst_n}]

# TESTER LOADS
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95
