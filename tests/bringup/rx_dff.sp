* rx_dff stand-in, master while ck is low, slave while ck is high
.subckt rx_dff d ck q qb vdd vss
* master and slave enables do not overlap, to avoid a race through both in a toggle loop
.func clocked_high(x) {0.5 * (1 + tanh((x - 1.2) / 0.05))}
.func clocked_low(x) {0.5 * (1 - tanh((x - 0.6) / 0.05))}
bm vss m i = 0.5m * (v(d) - v(m)) * clocked_low(v(ck))
cm m vss 10f
rm m vss 100meg
bs vss s i = 0.5m * (v(m) - v(s)) * clocked_high(v(ck))
cs s vss 10f
rs s vss 100meg
bq q1 vss v = v(vdd) * 0.5 * (1 + tanh((v(s) - 0.9) / 0.1))
bqb qb1 vss v = v(vdd) * 0.5 * (1 - tanh((v(s) - 0.9) / 0.1))
rq q1 q 500
cq q vss 20f
rqb qb1 qb 500
cqb qb vss 20f
.ends rx_dff
