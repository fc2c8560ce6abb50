# Antenna diodes
# Diodes go on every net above half of its antenna ratio after global routing. Without them
# the router's wires broke the ratio on a few nets, and the flow's repair after routing, which
# reruns pin access and routing for about ten minutes a round, had not converged after three
# rounds. With them one round has served.
repair_antennas -diode_only -ratio_margin 50 -iterations 3
check_placement -verbose
