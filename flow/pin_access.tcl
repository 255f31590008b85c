# The global route stage calls pin_access with no access point count. One point for each pin
# takes a third of the default's time on this kit and the detailed router still closes, so the
# stage's call asks for one.
rename pin_access stock_pin_access
proc pin_access { args } {
  stock_pin_access -min_access_points 1 {*}$args
}
