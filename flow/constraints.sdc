current_design menhir_logic

# clocks
set ref_period 4000
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# the divider runs during band search too, up to 7.2 GHz over the least ratio of 12 (600 MHz)
create_clock -name fb_clk -period 1600 [get_ports fb_clk]

# count_clk is a quarter of the dco frequency, which reaches 7.2 GHz (556 ps) in the top bands
# during band search
create_clock -name count_clk -period 550 [get_ports count_clk]

set_clock_uncertainty 20 [all_clocks]

# both divided clocks reach the reference domain only as gray counts through two flops, and the
# raw reset is their only other input, so no path between the domains is timed
set_clock_groups -asynchronous -group ref_clk -group fb_clk -group count_clk

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_input_delay -clock ref_clk -max [expr {0.2 * $ref_period}] $inputs
set_input_delay -clock ref_clk -min 0 $inputs

set_load 2 [all_outputs]
set_output_delay -clock ref_clk -max [expr {0.2 * $ref_period}] [all_outputs]
set_output_delay -clock ref_clk -min 0 [all_outputs]
