current_design coop_ctrl

# clocks
# The controller uses both edges and the host may run at 45 to 55% duty, so the
# shortest high half and the shortest low half are timed as two clocks on one pin.
# The tree builder stops on a second clock at its root, so the long high half
# joins once the tree is built.
create_clock -name clk_short_high -period 20 -waveform {0 9} [get_ports clk]
set clocks {clk_short_high}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_clock -name clk_long_high -period 20 -waveform {0 11} -add [get_ports clk]
  set_clock_groups -physically_exclusive -group clk_short_high -group clk_long_high
  lappend clocks clk_long_high
}
set_clock_uncertainty 0.1 [get_clocks $clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set host_inputs [get_ports {reset_n write_enable write_address[*] write_data[*] read_enable read_address[*]}]
set static_inputs [get_ports {refresh_enable refresh_track refresh_interval[*]}]
set sense_inputs [get_ports {sense_data[*]}]
set host_outputs [get_ports {read_data[*] busy}]
set array_outputs [get_ports {write_row[*] read_row[*] read_go wbl_data[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $host_inputs $static_inputs $sense_inputs]
set_load 0.01 $host_outputs
set_load 0.005 $array_outputs

# The row selects and read_go are gated clocks. Their gates' enable checks time
# them, so they get no output delay.
foreach clock $clocks {
  # host port
  # The host gets half the period on either side and holds its inputs 0.5 ns.
  set_input_delay -clock $clock -add_delay -max 10 [concat $host_inputs $static_inputs]
  set_input_delay -clock $clock -add_delay -min 0.5 [concat $host_inputs $static_inputs]
  set_output_delay -clock $clock -add_delay -max 10 $host_outputs
  set_output_delay -clock $clock -add_delay -min 0 $host_outputs

  # sense latches
  # A read result can take the read-access limit of 10 ns after the edge. The
  # latches change only after the precharge releases, about 1 ns after read_go
  # rises, so the host's 0.5 ns serves as their hold too.
  set_input_delay -clock $clock -add_delay -max 10 $sense_inputs
  set_input_delay -clock $clock -add_delay -min 0.5 $sense_inputs

  # write bitlines
  # A write must end within the 9 ns high half and can take 5 ns, so WBL data is
  # due 4 ns after the rising edge.
  set_output_delay -clock $clock -add_delay -max 16 [get_ports {wbl_data[*]}]
  set_output_delay -clock $clock -add_delay -min 0 [get_ports {wbl_data[*]}]
}

# refresh settings
# The refresh settings are static inputs, so a change may take two cycles to reach
# the walker. Hold stays at the launching edge.
set_multicycle_path -setup 2 -from $static_inputs
set_multicycle_path -hold 1 -from $static_inputs

# reset release at the falling-edge registers
# A release that comes with the host timing can reach the falling-edge registers
# after their edge. They then leave reset one edge later, which is harmless because
# every one of them loads zero, its reset value, until the first rising edge after
# the release. So the release gets one more falling edge.
set falling_registers [all_registers -edge_triggered -fall_clock [get_clocks $clocks] -cells]
set_multicycle_path -setup 2 -from [get_ports reset_n] -to $falling_registers
set_multicycle_path -hold 1 -from [get_ports reset_n] -to $falling_registers
