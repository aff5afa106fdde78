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
set_max_fanout 8 [current_design]

# trim drives the gates of the DAC switches, which the extracted core at tt puts at 0.475, 0.263
# and 0.140 pF. The loads below are 25 % higher, for the wire to the DAC and the slow
# capacitance corner.
set_load 0.600 [get_ports {trim[2]}]
set_load 0.330 [get_ports {trim[1]}]
set_load 0.180 [get_ports {trim[0]}]
set_load 0.010 [get_ports sdo]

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

# sen also clears the bit count while it is low, through an AND gate with rst_n into the
# counter's reset pins. Its release at the start of a frame keeps both the recovery and the
# removal check against the rising edge of sclk, from the input delays above, because the master
# moves sen only after a falling edge. Its assertion at the end of a frame is not timed, because
# valid reads the count only at a rising edge of sclk, and sclk is low while sen falls.

#---------------------------------------------------------------
# outputs
#---------------------------------------------------------------
# sdo changes on the falling edge of sclk. The master samples it on the next rising edge with
# 5 ns of setup and 5 ns of hold, board delay included.
set_output_delay -clock sclk -max 5.0 [get_ports sdo]
set_output_delay -clock sclk -min -5.0 [get_ports sdo]

# trim drives static levels into the bias DAC and must settle within 10 ns of sen falling.
set_output_delay -clock sen -clock_fall -max 30.0 [get_ports {trim[*]}]
set_output_delay -clock sen -clock_fall -min 0.0  [get_ports {trim[*]}]
