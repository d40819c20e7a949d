# Sequencer constraints
# signoff's port-budget helpers, beside the signoff command on PATH
set signoff_command [lindex [auto_execok signoff] 0]
while {[file type $signoff_command] eq "link"} {
    set signoff_command [file join [file dirname $signoff_command] [file readlink $signoff_command]]
}
source [file join [file dirname [file dirname $signoff_command]] sdc.tcl]

# array clock
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# enables into shm94's level shifters
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 4.0 [get_ports {en_ref en_base en_tail}]
set_output_delay {*}$outside -min 0.0 [get_ports {en_ref en_base en_tail}]

# The request, the array reset and the supply-good have no phase to clk. Each
# only reaches the first stage of a synchroniser, so it keeps a bound of one
# half period to those flip-flops and has no hold check.
set_max_delay -ignore_clock_latency 10 -from [get_ports {req rst_n por_n}]
set_false_path -hold -from [get_ports {req rst_n por_n}]
