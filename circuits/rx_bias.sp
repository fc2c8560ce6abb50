* rx_bias (placeholder, ports only)
.subckt rx_bias iref nb_ctle nb_sum nb_dac vdd vss
.ends rx_bias
