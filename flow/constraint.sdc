# Wake-up sequencer: clock used on both edges, timed at 20 MHz, the fastest rate mode. pd and rate asynchronous.
source /opt/signoff/sdc.tcl

set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Outputs drive the clock phases, switches and bias of the same IP, which are left a fifth of the period.
set outside [at_mean_arrival clk]
set phases [get_ports {precharge run ready half quarter double}]
set_output_delay {*}$outside -max [expr {0.2 * $period}] $phases
set_output_delay {*}$outside -min 0.0 $phases

# pd and rate are asynchronous: two flops synchronise the release of pd and each rate, and bias_en follows pd
# at once. Rate bits low in power-down clear their synchroniser.
set asynchronous [get_ports {pd rate1 rate0}]
set_input_delay {*}$outside 0.0 $asynchronous
set_output_delay {*}$outside 0.0 [get_ports bias_en]
# bounded to a tenth of the period
set_max_delay -ignore_clock_latency [expr {0.1 * $period}] -from $asynchronous
# no hold check for the asynchronous inputs, which keep the bound above
set_false_path -hold -from $asynchronous
