# One Liberty corner of the routed test_seq, timed alone with a 5% derate

read_db $env(SEQ_ODB)
read_liberty $env(SEQ_LIB)
read_sdc $env(SEQ_SDC)
set_propagated_clock [all_clocks]

# parasitics from the routed wires, with the corner's own RC rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(SEQ_RCX)
write_spef $env(SEQ_SPEF)
read_spef $env(SEQ_SPEF)

# derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

puts "corner $env(SEQ_CORNER)"
puts "liberty $env(SEQ_LIB)"
report_parasitic_annotation
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
