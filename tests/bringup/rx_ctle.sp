* rx_ctle stand-in, unity gain with one pole at 2.5 GHz and boost ignored
.subckt rx_ctle inp inn outp outn boost_2 boost_1 boost_0 short cal vcm nbias vdd vss
rlp vdd outp 1k
rln vdd outn 1k
clp outp vss 64f
cln outn vss 64f
bp outp vss i = 0.4m * (1 - tanh((v(inp) - v(inn)) / 0.8))
bn outn vss i = 0.4m * (1 + tanh((v(inp) - v(inn)) / 0.8))
.ends rx_ctle
