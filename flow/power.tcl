read_liberty $env(SEQUENCER_LIBERTY)
read_verilog $env(SEQUENCER_NETLIST)
link_design sequencer
read_sdc $env(SEQUENCER_SDC)
read_spef $env(SEQUENCER_SPEF)

# Same default activity as the flow's own reports: the clock, and 0.1 transitions a
# period on the inputs
report_power
