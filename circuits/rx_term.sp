* rx_term (placeholder, ports only)
.subckt rx_term inp inn vcm vdd vss
.ends rx_term
