# ============================================================================
# constraint.sdc  Timing of the trim port at 100 MHz
# ============================================================================

current_design trim_port

# ============================================================================
# Clock
# ============================================================================

set period 10.0

create_clock -name sclk -period $period [get_ports sclk]
set_clock_uncertainty 0.1 [get_clocks sclk]

# ============================================================================
# Tester
# ============================================================================
# The tester changes sdi, sle and rst_n up to 1 ns after the falling sclk
# edge and reads sdo before the next rising one. rst_n is timed as data so
# that its release keeps recovery and removal margins.

set inputs [get_ports {sdi sle rst_n}]
set outputs [all_outputs]

set_input_delay  -clock sclk -clock_fall -max 1.0 $inputs
set_input_delay  -clock sclk -clock_fall -min 0.0 $inputs
set_output_delay -clock sclk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock sclk -min 0.0 $outputs

set_input_transition 0.2 [all_inputs]
set_load 0.05 $outputs

# ============================================================================
# Derate
# ============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05
