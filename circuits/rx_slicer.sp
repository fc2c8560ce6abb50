* rx_slicer (placeholder, ports only)
.subckt rx_slicer inp inn ck sn rn trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 thr_7 thr_6 thr_5 thr_4 thr_3 thr_2 thr_1 thr_0 nb_dac vdd vss
.ends rx_slicer
