* rx_summer stand-in: unity gain, taps of 5, 5.33 and 3.33 mV a step
.subckt rx_summer inp inn outp outn d1p d1n d2p d2n d3p d3n tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0
+ tap2_4 tap2_3 tap2_2 tap2_1 tap2_0 tap3_4 tap3_3 tap3_2 tap3_1 tap3_0 cal short nb_sum nb_dac vdd vss
rlp vdd outp 400
rln vdd outn 400
clp outp vss 50f
cln outn vss 50f

* main pair
bmp outp vss i = 1m * (1 - tanh((v(inp) - v(inn)) / 0.8))
bmn outn vss i = 1m * (1 + tanh((v(inp) - v(inn)) / 0.8))

* tap codes as signed values
.func bit(x) {0.5 * (1 + tanh((x - 0.9) / 0.05))}
bc1 c1 vss v = (1 - 2 * bit(v(tap1_5))) * (16 * bit(v(tap1_4)) + 8 * bit(v(tap1_3)) + 4 * bit(v(tap1_2)) + 2 * bit(v(tap1_1)) + bit(v(tap1_0)))
bc2 c2 vss v = (1 - 2 * bit(v(tap2_4))) * (8 * bit(v(tap2_3)) + 4 * bit(v(tap2_2)) + 2 * bit(v(tap2_1)) + bit(v(tap2_0))) * (1 - bit(v(short)))
bc3 c3 vss v = (1 - 2 * bit(v(tap3_4))) * (8 * bit(v(tap3_3)) + 4 * bit(v(tap3_2)) + 2 * bit(v(tap3_1)) + bit(v(tap3_0))) * (1 - bit(v(short)))

* decisions, zero in cal
bs1 s1 vss v = tanh((v(d1p) - v(d1n)) / 0.3) * (1 - bit(v(cal)))
bs2 s2 vss v = tanh((v(d2p) - v(d2n)) / 0.3) * (1 - bit(v(cal)))
bs3 s3 vss v = tanh((v(d3p) - v(d3n)) / 0.3) * (1 - bit(v(cal)))

* tap currents, a decision of 1 with sign 0 pulls outp down
btp outp vss i = (5m * abs(v(c1)) + 5.33m * abs(v(c2)) + 3.33m * abs(v(c3))) / 800
+ + (5m * v(c1) * v(s1) + 5.33m * v(c2) * v(s2) + 3.33m * v(c3) * v(s3)) / 800
btn outn vss i = (5m * abs(v(c1)) + 5.33m * abs(v(c2)) + 3.33m * abs(v(c3))) / 800
+ - (5m * v(c1) * v(s1) + 5.33m * v(c2) * v(s2) + 3.33m * v(c3) * v(s3)) / 800
.ends rx_summer
