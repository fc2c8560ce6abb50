# rx_ctrl at 100 MHz
current_design rx_ctrl

create_clock -name ck100 -period 10.0 [get_ports ck100]
set_clock_uncertainty -setup 0.2 [get_clocks ck100]
set_clock_uncertainty -hold 0.05 [get_clocks ck100]

# 5 % on every cell and net, clock paths too
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads, estimated
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# Stage B lines
# Stage B launches on the rising edge of ck200, in the middle of each half period of ck100.
# The chain testbench in "Clocking and deserialiser" (Results) saw the lines change 2.45 to
# 2.57 ns after every ck100 edge at tt and ss. We allow 1 ns either side for ff, which it did
# not run, and for the wiring from stage B and the dividers to this block. Both edges launch.
set stage_b [get_ports {bde[*] bdo[*] bee[*] beo[*]}]
set_input_delay -clock ck100 -max 3.5 $stage_b
set_input_delay -clock ck100 -min 1.5 $stage_b
set_input_delay -clock ck100 -clock_fall -max 3.5 -add_delay $stage_b
set_input_delay -clock ck100 -clock_fall -min 1.5 -add_delay $stage_b

# Register port and outputs, 2 ns outside the block
set register_port [get_ports {addr[*] wdata[*] wr rd}]
set_input_delay -clock ck100 -max 2.0 $register_port
set_input_delay -clock ck100 -min 0.1 $register_port
set_output_delay -clock ck100 -max 2.0 [all_outputs]
set_output_delay -clock ck100 -min 0.0 [all_outputs]

# Reset
# The chip reset also holds the dividers, so ck100 stands still while rst_n is low and its
# first rising edge comes 0.45 to 2 ns after the release ("Design review", R9). The release
# is timed against that edge, which gives the synchroniser's own recovery and removal checks
# a real budget.
set_input_delay -clock ck100 -max 9.55 [get_ports rst_n]
set_input_delay -clock ck100 -min 8.0 [get_ports rst_n]
