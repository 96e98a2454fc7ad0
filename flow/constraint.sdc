# Timing of the test sequencer

current_design bias_seq

# Time STROBE at 10 ns. The tester strobes far slower. Selects that fall on the
# rising edge must settle before the falling edge, so the half period binds.
create_clock -name strobe -period 10.0 [get_ports STROBE]
set_clock_uncertainty 0.2 [get_clocks strobe]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Time the reset release as an input 2 ns after the strobe. It comes from the
# RC in bias_ctrl, asynchronous to STROBE, and the tester waits for it before
# the first strobe. The delay keeps recovery and removal checked.
set_input_delay -clock strobe 2.0 [get_ports RST_N]

# Settle SEL 2 ns before either strobe edge, so that the old select is off
# at least 2 ns before the new one rises.
set_output_delay -clock strobe 2.0 [all_outputs]
set_output_delay -clock strobe -clock_fall -add_delay 2.0 [all_outputs]
