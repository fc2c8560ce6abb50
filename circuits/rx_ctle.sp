* rx_ctle (placeholder, ports only)
.subckt rx_ctle inp inn outp outn boost_2 boost_1 boost_0 short cal vcm nbias vdd vss
.ends rx_ctle
