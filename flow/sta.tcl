# Final timing of the routed wt_cal at one corner, with its extracted parasitics
# Environment: WT_LIBERTY, WT_NETLIST, WT_SPEF, WT_SDC, WT_CORNER

read_liberty $::env(WT_LIBERTY)
read_verilog $::env(WT_NETLIST)
link_design wt_cal
read_sdc $::env(WT_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(WT_SPEF)

# Every net with a load must carry parasitics, and every endpoint a constraint.
report_parasitic_annotation -report_unannotated
check_setup -verbose

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "corner $::env(WT_CORNER) setup [format %.4f [sta::worst_slack -max]]"
puts "corner $::env(WT_CORNER) hold [format %.4f [sta::worst_slack -min]]"
