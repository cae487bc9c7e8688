read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# constraint gaps, one warning line each
sta::redirect_string_begin
check_setup -verbose
set setup_text [sta::redirect_string_end]
puts $setup_text
puts "constraint_warnings = [regexp -all -line {^Warning} $setup_text]"
puts "latches = [llength [all_registers -level_sensitive]]"
puts "endpoints = [sta::endpoint_count]"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
