#---------------------------------------------------------------
# constraint.sdc        clocks and port budgets of the trim register
#---------------------------------------------------------------
current_design lna122_trim

#---------------------------------------------------------------
# clocks
#---------------------------------------------------------------
create_clock -name sclk -period 20.0 [get_ports sclk]

# sen is a clock too, because its falling edge loads trim. The master holds sclk low while sen
# falls, at least half a sclk period after the last rising edge. sen therefore falls at 30 ns
# against the sclk rise at 20 ns, which leaves the shadow-to-trim path 10 ns. The 40 ns period
# only places both sen edges at sclk falling edges; a real frame is longer.
create_clock -name sen -period 40.0 -waveform {10.0 30.0} [get_ports sen]

#---------------------------------------------------------------
# drive and load
#---------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

#---------------------------------------------------------------
# inputs
#---------------------------------------------------------------
# The master changes sdi and sen on the falling edge of sclk (mode 0), at 0.5 to 4 ns after it
# at the pins, board delay included.
set_input_delay -clock sclk -clock_fall -max 4.0 [get_ports {sdi sen}]
set_input_delay -clock sclk -clock_fall -min 0.5 [get_ports {sdi sen}]

# rst_n is asynchronous to both clocks. Its release keeps a bound for recovery and no removal
# check, and the max delay replaces the clock relationship of its nominal input delay.
set_input_delay -clock sclk 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

#---------------------------------------------------------------
# outputs
#---------------------------------------------------------------
# The master samples sdo on the next rising edge of sclk with 5 ns of setup, board delay included.
set_output_delay -clock sclk -max 5.0 [get_ports sdo]
set_output_delay -clock sclk -min 0.0 [get_ports sdo]

# trim drives static levels into the bias DAC and must settle within 10 ns of sen falling.
set_output_delay -clock sen -clock_fall -max 30.0 [get_ports {trim[*]}]
set_output_delay -clock sen -clock_fall -min 0.0  [get_ports {trim[*]}]
