# Final timing at one corner

read_db $::env(FLOW_RESULTS)/6_final.odb
foreach library $::env(CORNER_LIBS) {
  read_liberty $library
}
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef

puts "corner $::env(CORNER)"
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Count signal nets that have two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ne "SIGNAL"} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted [$net getName]"
    incr unrouted
  }
}
puts "unrouted nets $unrouted"
