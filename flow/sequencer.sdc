current_design sequencer

create_clock -name clk -period 50.0 [get_ports clk]

# on-chip variation, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# tester and bench edges of 100 ps, a kit gate and its wire on every output
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# the tester launches start and the reset release on the rising edge
set tester_inputs [get_ports {start rst_n}]
set_input_delay -clock clk -max 10.0 $tester_inputs
set_input_delay -clock clk -min 0.0 $tester_inputs

# cmp is the latch decision, launched by the falling edge that ends the hold
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# the tester reads the word and the input select drives the bench source at the next rising edge
set tester_outputs [get_ports {in_negative sout frame done}]
set_output_delay -clock clk -max 10.0 $tester_outputs
set_output_delay -clock clk -min 0.0 $tester_outputs

# the latch decides after the falling edge and resets at the rising edge, so its thresholds must settle
# before the falling edge and change only after the rising edge
set threshold_outputs [get_ports {th_negative th_upper}]
set_output_delay -clock clk -clock_fall -max 10.0 $threshold_outputs
set_output_delay -clock clk -min 0.0 $threshold_outputs -add_delay

# ten gates the latch clock while clk is low and takes the same window, with 2 ns for its gate. A rise
# that beats the inverted clock after the rising edge makes at most a short latch pulse in the fill
# cycle, whose decision is never read.
set_output_delay -clock clk -clock_fall -max 2.0 [get_ports ten]
set_output_delay -clock clk -min 0.0 [get_ports ten] -add_delay
