# Worst slack of the routed sequencer at one corner: its Liberty, the flow's extraction, the SDC after the tree.
foreach library $::env(STA_LIBERTY) { read_liberty $library }
read_verilog $::env(STA_NETLIST)
link_design $::env(STA_DESIGN)
read_spef $::env(STA_SPEF)
set ::clock_tree_built 1
source $::env(STA_SDC)
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -fields {slew cap}
report_checks -path_delay min -fields {slew cap}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
