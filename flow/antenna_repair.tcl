# The first detailed route reused the global router's access points, and a diode placed now has
# none, so each pass routes again with pin access of its own.
set route_args [lsearch -all -inline -not -exact $::env(DETAILED_ROUTE_ARGS) -no_pin_access]
set passes 0
while { [check_antennas] > 0 && $passes < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT) } {
  repair_antennas
  detailed_route -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt \
    -output_maze $::env(RESULTS_DIR)/maze.log {*}$route_args
  incr passes
}
