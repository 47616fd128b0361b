# Timing of polstep_dec at 2 MHz

create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# Stage decisions
# A decision settles about 20 ns after the clk edge that starts its phase and is taken
# on the edge that ends it. It goes invalid about 20 ns after that edge, so hold is
# timed from the capturing edge with the early bound (10 ns) and setup from the
# launching edge with the late bound (30 ns).
set high_phase [get_ports {stage_bits[0] stage_bits[1] stage_bits[4] stage_bits[5]
  stage_bits[8] stage_bits[9] flash_bits[*]}]
set low_phase [get_ports {stage_bits[2] stage_bits[3] stage_bits[6] stage_bits[7]
  stage_bits[10] stage_bits[11]}]
set_input_delay -clock clk -max 30 $high_phase
set_input_delay -clock clk -clock_fall -min 10 -add_delay $high_phase
set_input_delay -clock clk -clock_fall -max 30 $low_phase
set_input_delay -clock clk -min 10 -add_delay $low_phase

# Code and ready are taken on the next rising edge
set_output_delay -clock clk -max 100 [get_ports {code[*] ready preset}]
set_output_delay -clock clk -min 0 [get_ports {code[*] ready preset}]

# Power-down
# pd is asynchronous to clk. Its paths to the clears, the clock gate and ready are held
# to 20 ns, and its hold checks are dropped because a release close to an edge is
# handled by the synchroniser and the gate's latch.
set_max_delay 20 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# A max delay to an output port has the port's output delay taken off, so the 20 ns
# from pd to ready is written as 120.
set_max_delay 120 -ignore_clock_latency -from [get_ports pd] -to [get_ports ready]
