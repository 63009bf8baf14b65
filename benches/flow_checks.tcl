# Routed controller checks

read_db $::env(FLOW_ODB)

# check the antenna rule
check_antennas -report_file $::env(FLOW_ANTENNA_REPORT)

# count signal nets that join pins but have no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "unrouted nets: $unrouted"
