* rx_dff (placeholder, ports only)
.subckt rx_dff d ck q qb vdd vss
.ends rx_dff
