# Sign-off timing of the routed block at one corner, with the flow's extracted parasitics
set results $::env(RESULTS_DIR)
set report $::env(STA_REPORT)

read_db $results/6_final.odb
read_liberty $::env(STA_LIBERTY)
read_spef $results/6_final.spef
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

set file [open $report w]
puts $file "corner $::env(STA_CORNER)"
puts $file "liberty [file tail $::env(STA_LIBERTY)]"
puts $file [format "setup_slack_ns %.4f" [worst_slack -max]]
puts $file [format "hold_slack_ns %.4f" [worst_slack -min]]
close $file

report_checks -path_delay max -format full_clock_expanded > $report.max_path
report_checks -path_delay min -format full_clock_expanded > $report.min_path
report_check_types -max_slew -max_capacitance -max_fanout -violators > $report.electrical
