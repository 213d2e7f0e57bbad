current_design orcvi_tap

# CLOCK
# The tester runs test_clk at 1 MHz. The block is timed at 100 ns, which keeps
# a tenfold margin over that rate.
set period 100.0
create_clock -name test_clk -period $period [get_ports test_clk]

# TESTER PORTS
# The tester changes rst_n, test_en and test_data between 5 and 30 ns after the
# rising edge of test_clk. Outputs must settle 30 ns ahead of the next rising
# edge, where a tester would strobe them.
set inputs [get_ports {rst_n test_en test_data}]
set outputs [get_ports {test_mode atest_sel[*]}]
set_input_delay -clock test_clk -max 30.0 $inputs
set_input_delay -clock test_clk -min 5.0 $inputs
set_output_delay -clock test_clk -max 30.0 $outputs
set_output_delay -clock test_clk -min 0.0 $outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# ON-CHIP VARIATION
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
