# worst setup and hold slack of the finished block, one corner loaded
read_liberty $::env(HUBIQ_LIB)
read_db $::env(HUBIQ_ODB)
read_sdc $::env(HUBIQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(HUBIQ_SPEF)

puts "hubiq_check_setup_begin"
check_setup -verbose
puts "hubiq_check_setup_end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
