* rx_bias stand-in
.subckt rx_bias iref nb_ctle nb_sum nb_dac vdd vss
rref vdd iref 8k
rtop vdd nb 11k
rbottom nb vss 5k
rctle nb nb_ctle 1
rsum nb nb_sum 1
rdac nb nb_dac 1
.ends rx_bias
