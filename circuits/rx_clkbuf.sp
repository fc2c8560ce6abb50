* rx_clkbuf (placeholder, ports only)
.subckt rx_clkbuf ckp ckn ck_e ck_o vdd vss
.ends rx_clkbuf
