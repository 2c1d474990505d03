# Wake-up sequencer: 10 MHz clock used on both edges, pd asynchronous.
source /opt/signoff/sdc.tcl

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Outputs drive the clock phases and switches of the same IP, which are left a fifth of the period.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {0.2 * $period}] [get_ports {precharge run ready}]
set_output_delay {*}$outside -min 0.0 [get_ports {precharge run ready}]

# pd is asynchronous: armed and released synchronise its release, and bias_en follows it at once.
set_input_delay {*}$outside 0.0 [get_ports pd]
set_output_delay {*}$outside 0.0 [get_ports bias_en]
# bounded to a tenth of the period
set_max_delay -ignore_clock_latency [expr {0.1 * $period}] -from [get_ports pd]
# no hold check for the asynchronous pd, which keeps the bound above
set_false_path -hold -from [get_ports pd]
