* rx_srlatch: sr latch with direct output drivers and a weak keeper
.subckt rx_srlatch sn rn q qb vdd vss

* input inverters
* Only the both-low case waits on these, so they stay small.
Xmsn_p snb sn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns off the 6 um stack pfet within one edge
Xmsn_n snb sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmrn_p rnb rn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmrn_n rnb rn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-down gates
* q_down = nor(rn, snb) and qb_down = nor(sn, rnb), so with sn and rn both
* low neither output is pulled down and both go high, as in a nand latch.
* The switching input sits next to the output node.
Xmqd_p1 q_down_mid snb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series pair sets the falling output about 50 ps behind the rising one at ss
Xmqd_p2 q_down rn q_down_mid vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmqd_n1 q_down rn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears q_down in about 30 ps when both inputs fall
Xmqd_n2 q_down snb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmbd_p1 qb_down_mid rnb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmbd_p2 qb_down sn qb_down_mid vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmbd_n1 qb_down sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmbd_n2 qb_down rnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output drivers
* The rising output is one stage from its input and the falling one two.
* The skew is deliberate. The tap-1 pair gates then cross near the top, so the
* pair's tail does not dip and ring back into the summer outputs.
Xmq_up q sn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 30 ps into the 40 fF of taps, flip-flop and wiring
Xmq_dn q q_down vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 78 ps at ss for the 80 ps budget, still soft enough to cross high
Xmqb_up qb rn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmqb_dn qb qb_down vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* keeper
Xmkq_p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, every driver overpowers it tenfold
Xmkq_n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmkb_p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmkb_n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends rx_srlatch
