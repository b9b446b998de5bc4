# ------------------------------------------------------------------------------
# ppp_seq.sdc  sequencer constraints, both CLK edges
# ------------------------------------------------------------------------------
set period        625.0
set half          [expr {$period / 2.0}]
set jitter        0.5
set hold_margin   0.05
set duty_shift    [expr {0.05 * $period}]
set level_shifter 150.0
set async_inputs  [get_ports {rst_n test ts[*]}]

# Clock
create_clock -name clk -period $period -waveform [list 0.0 $half] [get_ports clk]
set_clock_uncertainty -setup $jitter      [get_clocks clk]
set_clock_uncertainty -hold  $hold_margin [get_clocks clk]

# The tester fixes the period and the rising edges of its 1.6 MHz, but its falling edge
# may sit anywhere from 45 to 55% of the period, so paths between opposite edges lose 5%.
foreach {check extra} [list -setup $jitter -hold $hold_margin] {
    set shift [expr {$duty_shift + $extra}]
    set_clock_uncertainty -rise_from [get_clocks clk] -fall_to [get_clocks clk] $check $shift
    set_clock_uncertainty -fall_from [get_clocks clk] -rise_to [get_clocks clk] $check $shift
}

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Inputs
set_input_delay -clock clk -max 100.0 $async_inputs
set_input_delay -clock clk -min 0.0   $async_inputs

# TEST, TS and the release of RST_N are asynchronous to CLK and land on two-flop
# synchronisers, so their hold and removal checks are dropped and the setup bound is kept.
set_false_path -hold -from $async_inputs

# Outputs
# The phases reach the level shifters through kit buffers, and a shifter takes up to
# 150 ns. Every output is held to both edges, because the next event may come on either.
set_output_delay -clock clk -max $level_shifter [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -clock_fall -max $level_shifter -add_delay [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay [all_outputs]
