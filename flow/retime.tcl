# Routed timing at one library corner

foreach name {LIBERTY ODB SPEF SDC REPORT} {
  if {![info exists ::env(RETIME_$name)]} {
    error "RETIME_$name is not set"
  }
}

# Load the routed design
foreach library $::env(RETIME_LIBERTY) {
  read_liberty $library
}
read_db $::env(RETIME_ODB)
read_sdc $::env(RETIME_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RETIME_SPEF)

# Count nets left without wires
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] eq "NULL"} {
    incr unrouted
  }
}

# Write the worst paths
set report $::env(RETIME_REPORT)
check_setup -verbose > $report
report_checks -path_delay max -group_path_count 3 -fields {slew cap} >> $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap} >> $report
report_check_types -max_slew -max_capacitance -violators >> $report

puts "unrouted_nets = $unrouted"
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
