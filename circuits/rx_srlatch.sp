* rx_srlatch (placeholder, ports only)
.subckt rx_srlatch sn rn q qb vdd vss
.ends rx_srlatch
