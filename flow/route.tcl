# Antenna diodes, detailed routing and antenna repair, at the end of global routing
# This step ran pin access before global routing and keeps the access points up to date as cells
# move or are added, so the antenna round below reroutes without a second pin access (four to
# six CPU minutes in the stock route step). skip_route.tcl lets the stock route step write the
# routed database on.

# Diodes after global routing
# Diodes go on every net above half of its antenna ratio. Without them the router's wires broke
# the ratio on a few nets, and the repair after routing had not converged after three rounds.
repair_antennas -diode_only -ratio_margin 50 -iterations 3
check_placement -verbose

# Detailed routing
set route_args [list -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt \
    -output_maze $::env(RESULTS_DIR)/maze.log -or_seed $::env(OR_SEED) -droute_end_iter 64 \
    -verbose 1 -drc_report_iter_step 5 -no_pin_access]
log_cmd detailed_route {*}$route_args

# Antenna repair after routing
# The global routes are still loaded here, so the repair is held to diodes on the routed wires.
set round 0
while {[check_antennas] && $round < 5} {
    repair_antennas -diode_only
    log_cmd detailed_route {*}$route_args
    incr round
}

check_antennas -report_file $::env(REPORTS_DIR)/drt_antennas.log
if {![design_is_routed]} {
    error "Design has unrouted nets."
}
