read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# UNGATED CELLS
# Every cell on the clock pin's own net sees the clock in normal mode.
set ungated {}
foreach pin [get_pins -of_objects [get_nets clk]] {
  set cell [get_cells -of_objects $pin]
  lappend ungated $cell
  puts "ungated [get_full_name $cell] [get_property $cell ref_name]"
}

# REPORTS
report_power -digits 6
report_power -instances $ungated -digits 6
