# Antenna check of the final database
if {![info exists ::env(ANTENNA_ODB)]} {
  puts "antenna error missing ANTENNA_ODB"
  exit 1
}
read_db $::env(ANTENNA_ODB)
check_antennas -verbose
exit 0
