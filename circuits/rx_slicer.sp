* rx_slicer: strongarm with current-dac trim and threshold
.subckt rx_slicer inp inn ck sn rn trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 thr_7 thr_6 thr_5 thr_4 thr_3 thr_2 thr_1 thr_0 nb_dac vdd vss

* input pair
Xmin_p xp inp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ l=0.18 for the 200 ps decision at ss (241 ps at l=0.25), matching about 8 % worse
Xmin_n xn inn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58

* tail
Xmtail tail ck vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ w=16 for the 200 ps decision at ss, at some cost in threshold range

* latch
Xmln_p op on xp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regeneration gm against the wider buffers
Xmln_n on op xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmlp_p op on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the losing output, half the nfet strength
Xmlp_n on op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
Xmpr_op op ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge within the 625 ps low phase
Xmpr_on on ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xmpr_xp xp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ full precharge, so no memory of the last decision
Xmpr_xn xn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output buffers, two inverters so sn and rn idle high
Xmi1n_p opb op vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the latch nodes
Xmi1p_p opb op vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ the opb rise is on the decision path
Xmi1n_n onb on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmi1p_n onb on vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
Xmi2n_p sn opb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the heavy sr latch inputs low
Xmi2p_p sn opb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rises only at reset, with the whole low phase to do it
Xmi2n_n rn onb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmi2p_n rn onb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sign inverters
Xmtinvn trimb trim_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmtinvp trimb trim_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xmhinvn thrb thr_7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhinvp thrb thr_7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* dac clock switches and holders
* The holders keep dacp and dacn at vdd while ck is low and carry the leg currents meanwhile,
* so every leg node is already at its working voltage when ck rises. Reset to ground instead,
* each active bit dumped its own node charge onto xp or xn and the trim was not monotonic.
Xmckp xp ck dacp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries up to 350 uA at threshold full scale
Xmckn xn ck dacn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmhdp dacp ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its drop at the leg current is part of the dac step
Xmhdn dacn ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim dac legs
* A positive code (sign 0) draws from the dacn side, as a larger inn would, so it raises the
* trip point and a slicer with too many ones at zero input is trimmed upwards.
Xmtc0 tc0 nb_dac vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit leg, about 11 uA at tt, for a trim range above 60 mV at ff with the l=0.18 input pair
Xmtsp0 tsp0 trim_5 tc0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmtsn0 tsn0 trimb tc0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmtbp0 dacp trim_0 tsp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmtbn0 dacn trim_0 tsn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmtc1 tc1 nb_dac vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
Xmtsp1 tsp1 trim_5 tc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmtsn1 tsn1 trimb tc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmtbp1 dacp trim_1 tsp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmtbn1 dacn trim_1 tsn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmtc2 tc2 nb_dac vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
Xmtsp2 tsp2 trim_5 tc2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmtsn2 tsn2 trimb tc2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmtbp2 dacp trim_2 tsp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmtbn2 dacn trim_2 tsn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmtc3 tc3 nb_dac vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
Xmtsp3 tsp3 trim_5 tc3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmtsn3 tsn3 trimb tc3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmtbp3 dacp trim_3 tsp3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmtbn3 dacn trim_3 tsn3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmtc4 tc4 nb_dac vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
Xmtsp4 tsp4 trim_5 tc4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ upper bits widened so the mirror stays in saturation, which took the ff trim range from 33 to 89 mV
Xmtsn4 tsn4 trimb tc4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmtbp4 dacp trim_4 tsp4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmtbn4 dacn trim_4 tsn4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold dac legs
* The slicer answers a large one-sided current faster than linearly, and the holder drop adds
* to that, so a long unit (l=0.8) brings code 127 near 400 mV at the cost of small steps near zero.
* The unit is w=1.0 because the faster input pair halved the threshold a unit gives, and the
* upper bits' switches are twice as wide so their legs stay in saturation at full scale.
Xmhc0 hc0 nb_dac vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit leg, about 10 uA at tt
Xmhsn0 hsn0 thrb hc0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmhsp0 hsp0 thr_7 hc0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmhbn0 dacn thr_0 hsn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmhbp0 dacp thr_0 hsp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmhc1 hc1 nb_dac vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
Xmhsn1 hsn1 thrb hc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmhsp1 hsp1 thr_7 hc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmhbn1 dacn thr_1 hsn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmhbp1 dacp thr_1 hsp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmhc2 hc2 nb_dac vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
Xmhsn2 hsn2 thrb hc2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmhsp2 hsp2 thr_7 hc2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmhbn2 dacn thr_2 hsn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmhbp2 dacp thr_2 hsp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmhc3 hc3 nb_dac vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
Xmhsn3 hsn3 thrb hc3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmhsp3 hsp3 thr_7 hc3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmhbn3 dacn thr_3 hsn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmhbp3 dacp thr_3 hsp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmhc4 hc4 nb_dac vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
Xmhsn4 hsn4 thrb hc4 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmhsp4 hsp4 thr_7 hc4 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmhbn4 dacn thr_4 hsn4 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmhbp4 dacp thr_4 hsp4 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmhc5 hc5 nb_dac vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
Xmhsn5 hsn5 thrb hc5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xmhsp5 hsp5 thr_7 hc5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xmhbn5 dacn thr_5 hsn5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xmhbp5 dacp thr_5 hsp5 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xmhc6 hc6 nb_dac vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64
Xmhsn6 hsn6 thrb hc6 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sized for the bit current
Xmhsp6 hsp6 thr_7 hc6 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xmhbn6 dacn thr_6 hsn6 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xmhbp6 dacp thr_6 hsp6 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends rx_slicer
