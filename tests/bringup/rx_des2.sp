* rx_des2 stand-in: q0 the bit taken on the falling edge, q1 the one on the rising edge
.subckt rx_des2 d ck q0 q1 vdd vss
* master and slave enables do not overlap, to avoid a race through both in a toggle loop
.func clocked_high(x) {0.5 * (1 + tanh((x - 1.2) / 0.05))}
.func clocked_low(x) {0.5 * (1 - tanh((x - 0.6) / 0.05))}

* falling-edge capture
bm1 vss m1 i = 0.5m * (v(d) - v(m1)) * clocked_high(v(ck))
cm1 m1 vss 10f
rm1 m1 vss 100meg
bs1 vss s1 i = 0.5m * (v(m1) - v(s1)) * clocked_low(v(ck))
cs1 s1 vss 10f
rs1 s1 vss 100meg

* both bits out on the rising edge
bm2 vss m2 i = 0.5m * (v(s1) - v(m2)) * clocked_low(v(ck))
cm2 m2 vss 10f
rm2 m2 vss 100meg
bs2 vss s2 i = 0.5m * (v(m2) - v(s2)) * clocked_high(v(ck))
cs2 s2 vss 10f
rs2 s2 vss 100meg
bm3 vss m3 i = 0.5m * (v(d) - v(m3)) * clocked_low(v(ck))
cm3 m3 vss 10f
rm3 m3 vss 100meg
bs3 vss s3 i = 0.5m * (v(m3) - v(s3)) * clocked_high(v(ck))
cs3 s3 vss 10f
rs3 s3 vss 100meg

bq0 q01 vss v = v(vdd) * 0.5 * (1 + tanh((v(s2) - 0.9) / 0.1))
bq1 q11 vss v = v(vdd) * 0.5 * (1 + tanh((v(s3) - 0.9) / 0.1))
rq0 q01 q0 500
cq0 q0 vss 20f
rq1 q11 q1 500
cq1 q1 vss 20f
.ends rx_des2
