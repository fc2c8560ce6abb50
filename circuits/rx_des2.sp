* rx_des2 (placeholder, ports only)
.subckt rx_des2 d ck q0 q1 vdd vss
.ends rx_des2
