* rx_div2 stand-in: latch a open while ckb is high, latch b while ck is high, both cleared by rst
.subckt rx_div2 ck ckb rst q_i q_q vdd vss
* master and slave enables do not overlap, to avoid a race through both in a toggle loop
.func clocked_high(x) {0.5 * (1 + tanh((x - 1.2) / 0.05))}
.func clocked_low(x) {0.5 * (1 - tanh((x - 0.6) / 0.05))}
ba vss a i = 0.5m * ((v(vdd) - v(b)) - v(a)) * clocked_high(v(ckb)) * clocked_low(v(rst)) - 2m * v(a) * clocked_high(v(rst))
ca a vss 10f
ra a vss 100meg
bb vss b i = 0.5m * (v(a) - v(b)) * clocked_high(v(ck)) * clocked_low(v(rst)) - 2m * v(b) * clocked_high(v(rst))
cb b vss 10f
rb b vss 100meg
bqi qi1 vss v = v(vdd) * 0.5 * (1 + tanh((v(b) - 0.9) / 0.1))
bqq qq1 vss v = v(vdd) * 0.5 * (1 + tanh((v(a) - 0.9) / 0.1))
rqi qi1 q_i 500
cqi q_i vss 20f
rqq qq1 q_q 500
cqq q_q vss 20f
.ends rx_div2
