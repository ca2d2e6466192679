current_design test_mode_ctrl

set clk_period 10.0
create_clock -name tck -period $clk_period [get_ports tck]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# the tester drives tdi from the falling edge of tck, as a JTAG port does
set_input_delay -clock tck -clock_fall -max 2.0 [get_ports tdi]
set_input_delay -clock tck -clock_fall -min 0.0 [get_ports tdi]

# sel goes to the level shifters, which must see it settled within 80 % of the period
set_output_delay -clock tck -max 2.0 [get_ports {sel[*]}]
set_output_delay -clock tck -min 0.0 [get_ports {sel[*]}]

# en and vddc_good reset the registers asynchronously and change only while tck is stopped, so the
# release is bounded to half a period from the pins and has no hold check
set_input_delay -clock tck 0.0 [get_ports {en vddc_good}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {en vddc_good}]
set_false_path -hold -from [get_ports {en vddc_good}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
