read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# NORMAL MODE
# TEST low and the gate closed, with B and T taken to switch once a cycle,
# about what a near-Nyquist sine gives. A record only, no row reads it.
# Case analysis alone leaves the ports their default activity, so both are
# also set static.
set_case_analysis 0 [get_ports test]
set_case_analysis 1 [get_ports rst_n]
set_power_activity -input_ports [get_ports test] -activity 0 -duty 0
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
set_power_activity -input_ports [get_ports {b[*] t[*]}] -activity 1.0 -duty 0.5
set_power_activity -pins [get_pins gate.gate/GCLK] -activity 0 -duty 0

# REPORTS
report_power -digits 6
report_power -instances [get_cells *] -digits 6
