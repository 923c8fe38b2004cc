# The flow calls pin_access with no access-point count, so wrap it.
rename pin_access fc_stock_pin_access
proc pin_access {args} {
  fc_stock_pin_access -min_access_points 1 {*}$args
}
