current_design sequencer

# CLOCK
set clk_period 500

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Registers on both edges meet in half-period paths (rising to falling and back). They are
# real single-cycle paths of 250 ns and are timed as such, with no multicycle or false path.

# DRIVERS AND LOADS
# Each output feeds one column driver (sg13g2_inv_1 or sg13g2_buf_2, about 3 fF) over a
# short wire to the column.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# RESET INPUT
# rst_n is released by the chip's reset synchroniser, a register on the rising edge of the
# same clock: at most 25 ns after the edge, and no earlier than the clock-to-Q of a fast
# flip-flop. Once the tree is built the budget counts from the clock at one of our own
# rising-edge registers, because the synchroniser sits on the same balanced tree.
set reset_edge {-clock clk}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
  set clock_pins {}
  foreach pin [all_registers -rise_clock clk -clock_pins] {
    lappend clock_pins [get_full_name $pin]
  }
  lappend reset_edge -reference_pin [get_pins [lindex [lsort $clock_pins] 0]]
}
set_input_delay {*}$reset_edge -max 25 [get_ports rst_n]
set_input_delay {*}$reset_edge -add_delay -min 0.1 [get_ports rst_n]

# LINE OUTPUTS
# Every line must settle within 25 ns of the edge that moves it, a tenth of the half
# period, so that neighbouring edges stay half a period apart. The delay is given against
# both edges, so a line launched on either edge is held to the next one. No register
# outside samples the lines, so the hold bound only keeps them after their own edge.
set_output_delay -clock clk -max 225 [all_outputs]
set_output_delay -clock clk -clock_fall -add_delay -max 225 [all_outputs]
set_output_delay -clock clk -add_delay -min 0 [all_outputs]
set_output_delay -clock clk -clock_fall -add_delay -min 0 [all_outputs]
