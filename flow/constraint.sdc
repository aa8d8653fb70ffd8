# Constraints of ccia_ctrl

source /opt/signoff/sdc.tcl

create_clock -name clk -period 5000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
# settle drives the reset switches and the clock generator, hi and lo a range group's switch
# gates on both sides, freeze and clear the switches of the RRL integrator
set_load 0.02 [get_ports settle]
set_load 0.05 [get_ports {hi lo freeze clear}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Outputs: settle, hi, lo and freeze drive the clock generator and the capacitor switches, which
# need them settled well inside the half period that follows the edge.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 1000 [get_ports {settle hi lo freeze}]
set_output_delay {*}$outside -min 0 [get_ports {settle hi lo freeze}]

# asynchronous inputs
set_input_delay {*}$outside 0 [get_ports {range mid rst_n rrl}]

# range, mid, rst_n and rrl come from pins that no clock of this block times, so a setup or hold
# check against clk means nothing. We only bound their wires into the first synchroniser flops
# and, for rst_n, into the asynchronous pins of the settle counter, where a missed recovery is
# harmless because the synchronised reset still holds the counter at its reset values. clear is
# a gate of rst_n and rrl with no clock at all, so it gets the same bound and no output delay.
set_max_delay 10 -ignore_clock_latency -from [get_ports {range mid rst_n rrl}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {rst_n rrl}] -to [get_ports clear]
set_false_path -hold -from [get_ports {range mid rst_n rrl}]
