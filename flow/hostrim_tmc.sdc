current_design hostrim_tmc

# CLOCK
create_clock -name tck -period 1000 [get_ports TCK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ENVIRONMENT
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {TM OUT TRIM[*]}]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS INPUTS
# OUT is asynchronous to TCK and reaches only the first flop of its synchroniser. The
# bound keeps that wire short, and hold has no meaning for it.
set_max_delay 10 -ignore_clock_latency -from [get_ports OUT]
set_false_path -hold -from [get_ports OUT]

# TM clears the registers asynchronously, and its release passes the reset synchroniser.
set_max_delay 10 -ignore_clock_latency -from [get_ports TM]
set_false_path -hold -from [get_ports TM]

# TM also selects D and gates TDO. It changes only between searches, hundreds of cycles
# away from any TDO strobe.
set_false_path -from [get_ports TM] -to [all_outputs]

# TRIM holds the fuse code and is static whenever it reaches D.
set_false_path -from [get_ports {TRIM[*]}]

# OUTPUTS
# The comparator is given W - 2 cycles on every trial code, so D only has to settle
# within the cycle that launches it.
set_output_delay 0 -clock tck [get_ports {D[*]}]

# The tester strobes TDO on the falling TCK edge.
set_output_delay 50 -clock tck -clock_fall [get_ports TDO]
