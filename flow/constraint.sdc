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
# lo_presc samples mod_in and p0 on the VCO edge that raises fo next, since
# its b1 gate is held high by a until the VCO edge after fo. mod1 and p0q
# therefore have two VCO periods, less the VCO-to-fo delay and the output
# inverter. In the presc_probe bench at ss_cold that overhead is 0.72 ns at
# this port, and a request 50 ps later slips to the next fo period. We take
# 1.0 ns at every corner to leave margin for wire and the bridges' ideal edges.
# The VCO period follows the corner: the ss_hot ceiling of about 595 MHz
# (1.68 ns) for the flow's slow Liberty, and flow/run.sh times each corner's
# Liberty against its own ceiling.
set vco_period 1.68
if {[info exists ::env(DIVIDER_VCO_PERIOD_NS)]} {
  set vco_period $::env(DIVIDER_VCO_PERIOD_NS)
}
set prescaler_overhead 1.0
set_output_delay -max [expr {$period - (2 * $vco_period - $prescaler_overhead)}] \
  -clock clk [get_ports {mod1 p0q}]
set_output_delay -min 0 -clock clk [get_ports {mod1 p0q}]

# div_out feeds the PFD through an inverter; a fixed delay from fo is only a
# phase offset, so it just has to settle within the period
set_output_delay 0 -clock clk [get_ports div_out]

# TSPC gates and wire, estimated
set_load 0.01 [all_outputs]
