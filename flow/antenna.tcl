# Antenna diodes
# Diodes go on every net above half of its antenna ratio after global routing, because each
# repair after detailed routing reruns pin access and routing (6 to 10 minutes here). With
# the flow's own repair alone, the router's wires still broke the ratio on a few nets.
repair_antennas -diode_only -ratio_margin 50 -iterations 3
check_placement -verbose
