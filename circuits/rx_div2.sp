* rx_div2 (placeholder, ports only)
.subckt rx_div2 ck ckb rst q_i q_q vdd vss
.ends rx_div2
