# rovingbeam controller: times the routed design (flow/config.mk's results) at one Liberty corner
# with OpenSTA, for flow/run.tcl:
#   FLOW_CORNER=slow FLOW_LIB=... FLOW_RESULTS=build/flow/results/ihp-sg13g2/ctrl/base \
#     sta -no_init -exit flow/sta.tcl
# Reads the final netlist and the flow's extraction (6_final.v, 6_final.spef), the project's
# constraints with their 5 % derate (flow/constraint.sdc), and propagates the built clock tree.
# Prints the worst setup and hold slack over every path group (registers, outputs, recovery and
# removal, the clock gates), the max slew, capacitance and fanout violators, the drivers left
# without parasitics, and last "sta: end" (flow/run.tcl refuses a log without it).
set corner  $env(FLOW_CORNER)
set results $env(FLOW_RESULTS)
puts "sta: corner $corner, Liberty $env(FLOW_LIB)"
read_liberty $env(FLOW_LIB)
read_verilog $results/6_final.v
link_design ctrl
read_sdc flow/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
report_parasitic_annotation -report_unannotated
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 1 -digits 3
report_checks -path_delay min -group_path_count 1 -digits 3
puts "sta: drv violators"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "sta: end"
