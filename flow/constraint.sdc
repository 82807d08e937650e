# CLOCK
set period 1562.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# BITSTREAM
# BS changes within 100 ns after the falling CLK edge and is sampled at the next rising edge
set_input_delay -clock clk -min [expr {$period / 2}] [get_ports bs]
set_input_delay -clock clk -max [expr {$period / 2 + 100}] [get_ports bs]

# RESET
# RSTN is a pin of the channel with no relation to CLK, so its release is bounded to 10 ns at the
# registers instead of timed against an edge, and has no removal check. At the first edge after a
# release only bit 0 of the phase counter and of the first integrator and the first flop of the LFP
# synchroniser can leave their reset values, so a release inside a recovery window shifts the word
# phase or a restart by one cycle or drops the first bit, and every other register still starts from
# zero. The first three words after a release are discarded
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# LFP MODE
# LFP is a static host pin with no relation to CLK and goes only to the first flop of a two-flop
# synchroniser, so, as for RSTN, its wire is bounded to 10 ns instead of timed against an edge, and
# it has no hold check. A false path would leave that flop's input unconstrained
set_input_delay -clock clk 0 [get_ports lfp]
set_max_delay 10 -ignore_clock_latency -from [get_ports lfp]
set_false_path -hold -from [get_ports lfp]

# WORD OUTPUTS
# The reader takes DOUT and VALID at the next rising CLK edge with 10 ns for its wiring and setup
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
