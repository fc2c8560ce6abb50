# The design comes routed from global routing (route.tcl), so the stock route step only writes it on
foreach net [[ord::get_db_block] getNets] {
    if {[$net getWire] ne "NULL"} {
        set ::env(SKIP_DETAILED_ROUTE) 1
        break
    }
}
