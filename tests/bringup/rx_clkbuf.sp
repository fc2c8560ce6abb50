* rx_clkbuf stand-in, about 60 ps of delay
.subckt rx_clkbuf ckp ckn ck_e ck_o vdd vss
cinp ckp vss 20f
cinn ckn vss 20f
be e1 vss v = v(vdd) * 0.5 * (1 + tanh((v(ckp) - v(ckn)) / 0.1))
bo o1 vss v = v(vdd) * 0.5 * (1 - tanh((v(ckp) - v(ckn)) / 0.1))
re e1 e2 1k
ce e2 vss 20f
ro o1 o2 1k
co o2 vss 20f
be3 e3 vss v = v(e2)
bo3 o3 vss v = v(o2)
re3 e3 ck_e 200
ro3 o3 ck_o 200
cke ck_e vss 20f
cko ck_o vss 20f
.ends rx_clkbuf
