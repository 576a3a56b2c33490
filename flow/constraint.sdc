# sar_sequencer at 1.6 MHz

set clk_period 625.0
create_clock -name clk -period $clk_period [get_ports clk]

# The comparator strobe is clk low gated by latch_enable in one kit cell (latch_gate), so it is
# a clock of its own, generated on that cell's output, traced through the gate alone and
# inverted, because the gate passes the low phase of clk.
create_generated_clock -name latch -source [get_ports clk] -combinational -invert \
  [get_pins latch_gate/Y]

# OpenSTA infers no clock gating check on a gate that feeds a port, so these data checks hold
# latch_enable still while clk is low. The multicycle pair moves them from the timer's
# zero-cycle default to the falling edge after launch (setup) and the launching edge (hold).
set_data_check -fall_from [get_pins latch_gate/A] -to [get_pins latch_gate/B_N] -setup 0.0
set_data_check -rise_from [get_pins latch_gate/A] -to [get_pins latch_gate/B_N] -hold 0.0
set_multicycle_path -setup 1 -through [get_pins latch_gate/B_N]
set_multicycle_path -hold -1 -through [get_pins latch_gate/B_N]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# inputs
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {rst_n start}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n start}]

# comp is the comparator's decision, launched by the strobe half a clock before the rising
# edge that registers it. We allow it 150 ns.
set_input_delay -clock latch -max 150.0 [get_ports comp]
set_input_delay -clock latch -min 0.0 [get_ports comp]

# Outputs, the strobe aside. The strobe is a clock to the comparator, whose decision comes
# back on comp.
set outputs {}
foreach port [all_outputs] {
  if {[get_name $port] ne "latch"} {
    lappend outputs $port
  }
}
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
