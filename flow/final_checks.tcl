# ROUTED DESIGN AT ONE CORNER
read_liberty $::env(FINAL_LIBERTY)
read_db $::env(FINAL_ODB)

# ANTENNAS
set antenna_nets [check_antennas -report_file $::env(FINAL_REPORTS)/antennas.rpt]
puts "antenna_nets = $antenna_nets"

# PARASITICS AND CONSTRAINTS
read_spef $::env(FINAL_SPEF)
set ::clock_tree_built 1
read_sdc $::env(FINAL_SDC)

# CHECKS
check_setup -verbose > $::env(FINAL_REPORTS)/check_setup.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3 > $::env(FINAL_REPORTS)/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3 > $::env(FINAL_REPORTS)/hold.rpt

puts "setup_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "hold_slack_ns = [sta::time_sta_ui [sta::worst_slack_cmd min]]"
