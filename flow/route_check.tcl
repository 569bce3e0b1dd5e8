# Antenna and connection check of the final database
read_db $::env(WT_ODB)

set antennas [check_antennas]
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts "route_check antenna_nets $antennas unrouted_nets $unrouted"
