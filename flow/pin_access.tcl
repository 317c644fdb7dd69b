# Pin access keeps one access point a pin. The kit's narrow Metal1 pins give few points on the
# track grid, and the search for the default three took about ten times as long, in pin access
# and in the first routing pass, with no fewer violations after it.
if {[info commands ::stock_pin_access] eq ""} {
  rename ::pin_access ::stock_pin_access
  proc ::pin_access {args} { ::stock_pin_access -min_access_points 1 {*}$args }
  rename ::detailed_route ::stock_detailed_route
  proc ::detailed_route {args} { ::stock_detailed_route -min_access_points 1 {*}$args }
}
