current_design lo_divider

# fo from the prescaler
# flow/run.sh sets both periods from the environment for its half-ceiling timing.
set period 4.0
if {[info exists ::env(DIVIDER_PERIOD_NS)]} {
  set period $::env(DIVIDER_PERIOD_NS)
}
create_clock -name clk -period $period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# reset
# rst_n is asynchronous and reset_sync retimes its release, so we time no path
# from the pin.
set_input_delay 0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# program pins
# P is written while the loop acquires and then held for many divisions, so we
# only ask it to settle within one fo period and drop its hold check.
set_input_delay 0 -clock clk [get_ports {p[*]}]
set_false_path -hold -from [get_ports {p[*]}]

# prescaler controls
# The prescaler must see mod1 and p0q one VCO period at its ceiling, less its
# 0.2 ns setup, after fo. That period follows the corner: we take the ss_hot
# ceiling of about 595 MHz (1.68 ns) for the flow's slow Liberty, and flow/run.sh
# times each corner's Liberty against its own ceiling, down to 0.98 ns
# (1022 MHz) at ff_cold.
set vco_period 1.68
if {[info exists ::env(DIVIDER_VCO_PERIOD_NS)]} {
  set vco_period $::env(DIVIDER_VCO_PERIOD_NS)
}
set prescaler_setup 0.2
set_output_delay -max [expr {$period - ($vco_period - $prescaler_setup)}] \
  -clock clk [get_ports {mod1 p0q}]
set_output_delay -min 0 -clock clk [get_ports {mod1 p0q}]

# div_out feeds the PFD through an inverter; a fixed delay from fo is only a
# phase offset, so it just has to settle within the period
set_output_delay 0 -clock clk [get_ports div_out]

# TSPC gates and wire, estimated
set_load 0.01 [all_outputs]
