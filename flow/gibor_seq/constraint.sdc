current_design gibor_seq

# analog interface budgets
set edge_budget_ns 5
set sa_q_arrival_ns 18
set sa_q_hold_ns 1

set clk_period 50
set output_budget_ns 10

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The clock's duty cycle may lie anywhere from 45 % to 55 %, so a half-cycle
# path can have 2.5 ns less than the waveform gives. Paths from one edge to
# the other carry that as extra setup uncertainty, which times the falling
# edge at 22.5 ns after a rising one and the rising edge at 22.5 ns after a
# falling one.
set half_cycle_uncertainty [expr {0.2 + 0.05 * $clk_period}]
set_clock_uncertainty -rise_from [get_clocks clk] -fall_to [get_clocks clk] -setup $half_cycle_uncertainty
set_clock_uncertainty -fall_from [get_clocks clk] -rise_to [get_clocks clk] -setup $half_cycle_uncertainty

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# budgets count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# eq_hold leaves a rising-edge register and WL_SEL falling-edge registers, so
# each is held to the budget after its own launching edge
set_output_delay {*}$outside -max [expr {$clk_period - $edge_budget_ns}] [get_ports eq_hold]
set_output_delay {*}$outside -min 0 [get_ports eq_hold]
set_output_delay {*}$outside -clock_fall -max [expr {$clk_period - $edge_budget_ns}] [get_ports {wl_sel[*]}]
set_output_delay {*}$outside -clock_fall -min 0 [get_ports {wl_sel[*]}]

# The phase is the gated clock itself, launched by the edge at the CLK port
# rather than by a register, so its budget counts from that edge. It rises
# with CLK and falls with it half a period later, and each edge is timed
# against its own.
set_output_delay -clock clk -rise -max [expr {$clk_period - $edge_budget_ns}] [get_ports phase]
set_output_delay -clock clk -rise -min 0 [get_ports phase]
set_output_delay -clock clk -clock_fall -fall -max [expr {$clk_period - $edge_budget_ns}] -add_delay [get_ports phase]
set_output_delay -clock clk -clock_fall -fall -min 0 -add_delay [get_ports phase]

# read_clear only clears the phase. It falls while the sequencer is held idle
# with the gate closed, and rises only when PD or POR_N abort a read, so no
# register path to the phase is a real one
set_false_path -from [all_registers] -to [get_ports phase]

# Sense latch outputs are loaded at the falling edge after the strobe. They
# arrive at most sa_q_arrival_ns after the rising edge and hold until
# sa_q_hold_ns after the falling edge, so the hold budget counts from that edge.
set_input_delay {*}$outside -max $sa_q_arrival_ns [get_ports {sa_q[*]}]
set_input_delay {*}$outside -clock_fall -min $sa_q_hold_ns -add_delay [get_ports {sa_q[*]}]

# digital outputs
set_output_delay {*}$outside -max $output_budget_ns [get_ports {ready en word[*]}]
set_output_delay {*}$outside -min 0 [get_ports {ready en word[*]}]

# PD and POR_N are asynchronous and are synchronised inside, so their delay
# only keeps check_setup clean
set_input_delay -clock clk 0 [get_ports {pd por_n}]
set_false_path -from [get_ports {pd por_n}]
