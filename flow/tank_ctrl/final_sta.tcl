# one corner a session: CTRL_LIB, CTRL_ODB, CTRL_SPEF, CTRL_SDC and CTRL_CORNER from the caller
read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_ODB)
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CTRL_SPEF)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose -unconstrained_endpoints

set corner $::env(CTRL_CORNER)
puts "corner $corner setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "corner $corner hold_slack_ns = [format %.4f [worst_slack -min]]"
