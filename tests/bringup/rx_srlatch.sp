* rx_srlatch stand-in
.subckt rx_srlatch sn rn q qb vdd vss
.func low(x) {0.5 * (1 - tanh((x - 0.9) / 0.1))}
bstate vss state i = 0.5m * (low(v(sn)) * (v(vdd) - v(state)) - low(v(rn)) * v(state))
cstate state vss 10f
rstate state vss 100meg
bq q1 vss v = v(vdd) * 0.5 * (1 + tanh((v(state) - 0.9) / 0.1))
bqb qb1 vss v = v(vdd) * 0.5 * (1 - tanh((v(state) - 0.9) / 0.1))
rq q1 q 500
cq q vss 20f
rqb qb1 qb 500
cqb qb vss 20f
.ends rx_srlatch
