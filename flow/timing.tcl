read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design tanlix_ctrl
read_sdc $env(SDC)
read_spef $env(SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation -report_unannotated
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
report_check_types -max_slew -max_capacitance -violators
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
