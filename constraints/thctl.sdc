# ==============================================================================
# thctl.sdc  Timing constraints of the thctl control logic
# ==============================================================================
# Read by the OpenROAD flow and by the routed timing of scripts/flow_thctl.py.

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 50.0

create_clock -name clk -period $period [get_ports clk]

# Bench source edges
set_input_transition 0.2 [get_ports {clk pd trim[*]}]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# trim is set by the tester between reads and pd by the platform, so both
# get a fifth of the period.

set_input_delay -clock clk -max 10.0 [get_ports {pd trim[*]}]
set_input_delay -clock clk -min  0.0 [get_ports {pd trim[*]}]

# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------

set_load 0.120 [get_ports clk_g_b]
set_load 0.060 [get_ports {init init_b}]
set_load 0.100 [get_ports {pd_a pd_a_b}]
set_load 0.005 [get_ports {shunt_p_b[*] shunt_n_b[*]}]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# release_2 drives init, init_b and the gating input of clk_g_b. Give init
# and init_b half a period, so that release_2 settles after the rising clk
# edge and before the hold edge, while the gated clock cannot show a short
# phase. clk_g_b gets no output delay, because its path from clk is the
# clock itself.

set_output_delay -clock clk -max [expr {$period / 2}] [get_ports {init init_b}]
set_output_delay -clock clk -min  0.0                 [get_ports {init init_b}]
set_output_delay -clock clk -max 10.0                 [get_ports {shunt_p_b[*] shunt_n_b[*]}]
set_output_delay -clock clk -min  0.0                 [get_ports {shunt_p_b[*] shunt_n_b[*]}]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------
# Cut every path from pd. pd is asynchronous and reaches the flops only
# through the release synchroniser, which sets both flops at once and
# releases them on clk edges. pd_a and pd_a_b follow pd with no clock.

set_false_path -from [get_ports pd]
