* rx_slicer stand-in: tracks while ck is low, decides on its rising edge
.subckt rx_slicer inp inn ck sn rn trim_5 trim_4 trim_3 trim_2 trim_1 trim_0
+ thr_7 thr_6 thr_5 thr_4 thr_3 thr_2 thr_1 thr_0 nb_dac vdd vss
.func bit(x) {0.5 * (1 + tanh((x - 0.9) / 0.05))}
.func high(x) {0.5 * (1 + tanh((x - 0.9) / 0.08))}
cinp inp vss 5f
cinn inn vss 5f

* trim and threshold in volts
btrim trim vss v = 2.6m * (1 - 2 * bit(v(trim_5))) * (16 * bit(v(trim_4)) + 8 * bit(v(trim_3)) + 4 * bit(v(trim_2)) + 2 * bit(v(trim_1)) + bit(v(trim_0)))
bthr thr vss v = 3.2m * (1 - 2 * bit(v(thr_7))) * (64 * bit(v(thr_6)) + 32 * bit(v(thr_5)) + 16 * bit(v(thr_4)) + 8 * bit(v(thr_3)) + 4 * bit(v(thr_2)) + 2 * bit(v(thr_1)) + bit(v(thr_0)))

* sample and hold, 10 ps while tracking
bhold vss hold i = 1m * (v(inp) - v(inn) + v(trim) - v(thr) - v(hold)) * (1 - high(v(ck)))
chold hold vss 10f
rhold hold vss 100meg

* outputs, both high while ck is low, two 30 ps poles for the regeneration delay
bsn sn1 vss v = v(vdd) * (1 - high(v(ck)) * 0.5 * (1 + tanh(v(hold) / 1m)))
brn rn1 vss v = v(vdd) * (1 - high(v(ck)) * 0.5 * (1 - tanh(v(hold) / 1m)))
rsn1 sn1 sn2 1k
csn2 sn2 vss 30f
rrn1 rn1 rn2 1k
crn2 rn2 vss 30f
bsno sn3 vss v = v(sn2)
brno rn3 vss v = v(rn2)
rsn3 sn3 sn 1k
csn sn vss 30f
rrn3 rn3 rn 1k
crn rn vss 30f
.ends rx_slicer
