# ------------------------------------------------------------------------------
# constraint.sdc    Clocks, ports and derates of manor_logic
# ------------------------------------------------------------------------------

current_design manor_logic
source /opt/signoff/sdc.tcl

set reference_period 25.0
# div64 is timed at 13.6 GHz / 64, 10 % above the highest carrier of the fast
# corner (12.29 GHz at code 63 and vdd - 0.2 V, about 12.35 GHz with vtune at vdd)
set divided_period   4.706

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name ref_clk -period $reference_period [get_ports ref_clk]
create_clock -name div64   -period $divided_period   [get_ports div64]

# The window gate enters the div64 domain through gate_sync, and the count is
# captured two reference cycles after the gate falls, when it no longer moves.
set_clock_groups -name reference_and_divided -asynchronous -group ref_clk -group div64

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# en reaches only the clears of the reset synchronisers, and each domain
# leaves reset through its own two flops, so no path from en has a clock to meet.
set_false_path -from [get_ports en]

# above comes from the comparator's latch, clocked by ref, and is timed as
# the other inputs are
set inputs  [get_ports {target[*] test amp_en above}]
set outputs [get_ports {band[*] amp[*] park done gate}]
set outside [at_mean_arrival ref_clk]

set_input_delay  {*}$outside -max 10.0 $inputs
set_input_delay  {*}$outside -min  1.0 $inputs
set_output_delay {*}$outside -max 10.0 $outputs
set_output_delay {*}$outside -min  0.0 $outputs
