# ============================================================================
# rct_ctrl.sdc  Timing constraints of the SAR tuning controller
# ============================================================================

# ---------------------------------------------------------------- clock
# Every register runs on the falling edge of the 1 MHz tuning clock.
set clk_period 1000.0

create_clock -name clk -period $clk_period -waveform [list 0.0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------- drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load         0.010                          [all_outputs]
set_max_fanout   8                              [current_design]

# ---------------------------------------------------------------- inputs
# CMP comes from the comparator that CLKD (CLK delayed by 7.5 to 13.3 ns)
# strobes at its rising edge, and its hold latch keeps it until the next one.
# It is therefore timed from CLK's rising edge, with 100 ns for the delay and
# the decision, and sampled half a period later. RECAL and RST_N are
# asynchronous and each meets a synchroniser, so the same budget only bounds
# their wires to the first stage.
set inputs [get_ports {cmp recal rst_n}]

set_input_delay -clock clk -max 100.0 $inputs
set_input_delay -clock clk -min 0.0   $inputs

# ---------------------------------------------------------------- outputs
# The master's controls must settle before CLKD opens VINT's reset, at least
# 7.5 ns after the CLK edge that moved them. The outputs are held to 5 ns
# from that falling edge, written as an output delay of a period less 5 ns.
set outputs [get_ports {code[*] done m[*] sw1 sw2 pd_t}]
set settle  5.0

set_output_delay -clock clk -clock_fall -max [expr {$clk_period - $settle}] $outputs
set_output_delay -clock clk -clock_fall -min 0.0                           $outputs

# ---------------------------------------------------------------- exceptions
# PD_T falls through one gate straight from RST_N's release, ahead of the
# reset synchroniser and with no clock between them, by design.
set_false_path -from [get_ports rst_n] -to [get_ports pd_t]
