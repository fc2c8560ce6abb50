* rx_pad (placeholder, ports only)
.subckt rx_pad pad core vdd vss
.ends rx_pad
