# Power of the routed wt_cal at the typical corner over one simulated window
# Environment: WT_LIBERTY, WT_NETLIST, WT_SPEF, WT_SDC, WT_VCD, WT_WINDOW

read_liberty $::env(WT_LIBERTY)
read_verilog $::env(WT_NETLIST)
link_design wt_cal
read_sdc $::env(WT_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(WT_SPEF)
read_vcd -scope wt_cal_workload/dut $::env(WT_VCD)
report_activity_annotation
report_power -digits 6

set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts "power $::env(WT_WINDOW) [format %.4g [expr {$total * 1e6}]] uW"
