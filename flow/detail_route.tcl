# The detailed router reuses the global router's pin access, so diodes that antenna repair
# adds after routing need theirs before the router runs again.
rename repair_antennas fc_stock_repair_antennas
proc repair_antennas {args} {
  set inserted [fc_stock_repair_antennas {*}$args]
  if {$inserted} {
    pin_access -min_access_points 1
  }
  return $inserted
}
