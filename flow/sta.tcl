# Routed controller timing at one corner

set corner  $::env(COMLA_CORNER)
set results $::env(COMLA_RESULTS)

# Load the netlist and the flow's parasitics
read_liberty $::env(COMLA_LIBERTY)
read_verilog $results/6_final.v
link_design comla_ctrl
read_spef $results/6_final.spef

# Constrain against the built tree. The SDC sets loads, which OpenSTA only
# times correctly after the parasitics are read again.
set ::clock_tree_built 1
read_sdc flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Apply the 5% derate whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Refuse unconstrained or unclocked parts
puts "corner: $corner"
if {![check_setup -verbose]} {
    puts "error: check_setup found unconstrained parts"
    exit 1
}

# Report
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
