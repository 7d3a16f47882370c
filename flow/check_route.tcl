# Count the unrouted signal nets of velt_ctrl's routed design with OpenROAD (env VELT_RESULTS:
# the flow's results folder): a net with two or more pins and no wire is unrouted.
# Prints: VELT_ROUTE nets=N unrouted=U.
read_db $::env(VELT_RESULTS)/5_route.odb
set block [ord::get_db_block]
set nets 0
set unrouted 0
foreach net [$block getNets] {
  # Skip the supplies (the power grid) and nets of fewer than two pins.
  if { [$net getSigType] in {POWER GROUND} } { continue }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins < 2 } { continue }
  incr nets
  if { [$net getWire] eq "NULL" } {
    incr unrouted
    puts "unrouted: [$net getName]"
  }
}
puts "VELT_ROUTE nets=$nets unrouted=$unrouted"
