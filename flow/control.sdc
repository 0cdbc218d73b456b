# ------------------------------------------------------------------------------
# control.sdc   Timing constraints of the control port
# ------------------------------------------------------------------------------

current_design control

set clk_period 20.0
set half_period [expr {$clk_period / 2}]

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# le is timed as a clock of twice clk's period, so that its waveform states the
# serial protocol: le rises half a clk period after the rising edge of clk that
# shifts in the last bit, and falls half a clk period after the next rising
# edge, which is then not counted. The paths between the two clocks give the
# set-up and hold of both edges of le against clk.
create_clock -name le -period [expr {2 * $clk_period}] \
    -waveform [list $half_period [expr {3 * $half_period}]] [get_ports le]

# The flow reads this file again once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

set_input_transition 0.5 [all_inputs]

# The host shifts si out on the falling edge of clk
set_input_delay 0 -clock clk -clock_fall [get_ports si]

# The parallel pins settle no later than le rises and change no sooner than
# the next rise. The latch closes as le falls, so these paths borrow time and
# OpenSTA reports their set-up slack as 0 while they meet the closing edge.
set_input_delay 0 -clock le [get_ports {d[*] tx_en p[*]}]

# ps is changed only while le is 0, half a clk period after le falls, when a
# change loads nothing. It gates le into the state latch, so it is timed.
set_input_delay $half_period -clock le -clock_fall [get_ports ps]

# The address is strapped on the board and never changes while the port runs
set_false_path -from [get_ports {a[*]}]

# rst_n only forces the power-up state, and serial_q's set and clear act only
# while it is 0. It is released with clk and le idle, so the port is timed in
# its working mode with rst_n at 1.
set_case_analysis 1 [get_ports rst_n]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# The outputs drive the gates of the analog drivers and are not timed to a clock
set_load 0.005 [all_outputs]

# ------------------------------------------------------------------------------
# Derating
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late 1.05
