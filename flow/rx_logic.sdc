set clk_period 4.0
set io_delay [expr {0.2 * $clk_period}]

# CLOCKS
create_clock -name ck250 -period $clk_period [get_ports ck250_i]

# word_clk_o is a copy of the word enable, retimed by its own flop, and drives only the port.
# Its clock is declared on that flop's output, so the port is timed as data against ck250.
create_generated_clock -name word_clk -source [get_ports ck250_i] -divide_by 2 \
  [get_pins {u_clocking.word_clk_o*/Q}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# PORT LOADS
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# INPUTS
# The demultiplexers launch d and e at the rising edge of the ck250 that reaches this port and
# hold them for the whole period, so they change between 0.1 and 0.8 ns (a fifth of the period)
# after that edge. The delays count from the port, not the tree, so the tree's latency shows as
# hold that the flow repairs.
set lane_inputs [get_ports {d_i[*] e_i[*]}]
set_input_delay -clock ck250 -max 0.8 $lane_inputs
set_input_delay -clock ck250 -min 0.1 $lane_inputs
set_input_delay -clock ck250 $io_delay [get_ports {rst_ni reg_*_i}]

# OUTPUTS
set_output_delay -clock ck250 $io_delay [all_outputs]

# WORD LOGIC
# The registers of the word logic load only at the ck250 edges where word_en is high, every
# other edge, so a path from one of them to another has two periods. The gearbox's first
# half and the clocking registers load at every edge and stay single cycle. Names are those of
# the synthesised netlist, where Yosys kept port names, and the lists must cover every register
# between them.
set word_regs {
  u_cdr.* u_prbs.* u_regs.* u_sequencer.* u_pi_drive.code_* u_pi_drive.hold_q*
  u_gearbox.data_* u_gearbox.edge_* word_o*
}
set late_regs {u_pi_drive.late_*}
set steering_regs {u_pi_drive.t_o* u_pi_drive.si_o* u_pi_drive.sq_o*}
set edge_regs {u_clocking.* u_gearbox.first_*}
set word_from {}
set word_to {}
set steering_from {}
set steering_to {}
set count 0
foreach reg [concat $word_regs $late_regs $steering_regs $edge_regs] {
  set pins [get_pins -quiet $reg/CLK]
  if {![llength $pins]} { error "no register matches $reg" }
  incr count [llength $pins]
  if {$reg in $word_regs || $reg in $late_regs} {
    lappend word_from {*}$pins
    lappend word_to {*}[get_pins $reg/D]
  }
  if {$reg in $word_regs} {
    lappend steering_from {*}$pins
  }
  if {$reg in $steering_regs} {
    lappend steering_to {*}[get_pins $reg/D]
  }
}
if {$count != [llength [all_registers -clock_pins]]} {
  error "$count registers named, [llength [all_registers -clock_pins]] in the design"
}
set_multicycle_path -setup 2 -from $word_from -to $word_to
set_multicycle_path -hold 1 -from $word_from -to $word_to

# STEERING AND SIGN LINES
# At a word edge these lines load the decoded next code, so the path from the word logic through
# the loop filter and the decoder has two periods. Between word edges they load only from the late
# registers, loaded one edge before, so that path stays single cycle.
set_multicycle_path -setup 2 -from $steering_from -to $steering_to
set_multicycle_path -hold 1 -from $steering_from -to $steering_to

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
