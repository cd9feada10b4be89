foreach liberty $::env(SEQ_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(SEQ_RESULTS)/6_final.odb
read_spef $::env(SEQ_RESULTS)/6_final.spef
read_sdc $::env(SEQ_RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
set_cmd_units -time ns

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORTS
puts "corner $::env(SEQ_CORNER)"
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
