set ::clock_tree_built 1

read_liberty $env(SEQUENCER_LIBERTY)
read_verilog $env(SEQUENCER_NETLIST)
link_design sequencer
read_sdc $env(SEQUENCER_SDC)
read_spef $env(SEQUENCER_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONSTRAINTS
if {![check_setup -verbose]} {
    puts "check_setup found unconstrained or unclocked logic"
    exit 1
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > $env(SEQUENCER_ELECTRICAL)

# PATHS
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay max -to [all_registers -data_pins] -fields {slew cap fanout}

# FIGURES
puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"
