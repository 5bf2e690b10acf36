# Worst setup and hold slack of the final database at one corner, 5% derate
foreach name {STA_LIBERTY STA_ODB STA_SDC STA_SPEF STA_CORNER} {
  if {![info exists ::env($name)]} {
    puts "sta error missing $name"
    exit 1
  }
}

read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "sta result $::env(STA_CORNER) endpoints [llength [sta::endpoints]]"
puts "sta result $::env(STA_CORNER) setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "sta result $::env(STA_CORNER) hold [sta::format_time [sta::worst_slack_cmd min] 4]"
exit 0
