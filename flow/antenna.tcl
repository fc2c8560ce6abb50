# Antenna repair, after global routing and again after detailed routing
proc detail_routed {} {
    foreach net [[ord::get_db_block] getNets] {
        if {[$net getWire] ne "NULL"} {
            return 1
        }
    }
    return 0
}

if {![detail_routed]} {
    # Diodes go on every net above half of its antenna ratio after global routing. Without them
    # the router's wires broke the ratio on a few nets, and the repair after routing had not
    # converged after three rounds. With them one round has served.
    repair_antennas -diode_only -ratio_margin 50 -iterations 3
    check_placement -verbose
} else {
    # Repair after routing
    # The router reused the access points that global routing stored. New diodes have none, so
    # each reroute here runs pin access again, which costs about eight CPU minutes.
    set route_args [lsearch -all -inline -not -exact $::all_args -no_pin_access]
    set round 0
    while {[check_antennas] && $round < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
        repair_antennas
        detailed_route {*}$route_args
        incr round
    }
}
