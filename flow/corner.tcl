# one corner's Liberty alone on the routed design, as sign-off times it
read_db $::env(RESULTS)/6_final.odb
foreach library $::env(LIBERTY) {
  read_liberty $library
}
read_spef $::env(RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# a load set after the parasitics is timed wrongly until they are read again
read_spef $::env(RESULTS)/6_final.spef

puts "corner $::env(CORNER)"
check_setup -verbose

puts "\n==== setup"
report_worst_slack -max -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4

puts "\n==== hold"
report_worst_slack -min -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
