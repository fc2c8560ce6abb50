* rx_summer (placeholder, ports only)
.subckt rx_summer inp inn outp outn d1p d1n d2p d2n d3p d3n tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0 tap3_4 tap3_3 tap3_2 tap3_1 tap3_0 cal short nb_sum nb_dac vdd vss
.ends rx_summer
