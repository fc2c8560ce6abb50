* rx_slicer: strongarm with a current-dac trim and a threshold pair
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
Xmckp xp ck dacp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries up to 340 uA at trim full scale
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

* threshold dac
* The threshold is a static voltage on a second input pair that matches the first and
* shares its tail, so the trip point sits where inp - inn equals vtn - vtp and both pairs
* compress alike at any threshold. Each bit has two half legs steered between the two
* loads, so the load current stays the same at every code.
Xmthp xp vtp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the input pair, which keeps the threshold linear
Xmthn xn vtn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xrthp vtc vtp vss sky130_fd_pr__res_high_po w=0.69 l=5.8 $ 3.2 kohm, 4 mV a code with the 0.66 uA half leg, for a full scale 1.2 times the board hop's data level at ss
Xrthn vtc vtn vss sky130_fd_pr__res_high_po w=0.69 l=5.8
Xcthp vtp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF against kickback, small enough that a new code settles within one clock
Xcthn vtn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ladder common mode
* The pair only keeps its threshold when vtp and vtn sit at the input common mode, which
* rises by about 100 mV when short mode turns taps 2 and 3 off. A slow loop compares the
* two common modes and lifts vtc with xmtop, so the ladder follows the summer in both modes.
* With xmtop off, xrthc alone puts vtc about 0.4 V below vdd, under what any corner needs.
Xrthc vdd vtc vss sky130_fd_pr__res_high_po w=0.69 l=3.85 $ 2.34 kohm, the lowest vtc of the loop
Xmtop vtc cmg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ wide enough to take vtc within about 20 mV of vdd at ff in short mode

* common-mode sense
Xrsip inp cmi vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm, about 1.4 % of summer gain for the two slicers on an output
Xrsin inn cmi vss sky130_fd_pr__res_high_po w=0.35 l=50
Xrstp vtp cmt vss sky130_fd_pr__res_high_po w=0.35 l=50 $ the same, so the two senses delay alike
Xrstn vtn cmt vss sky130_fd_pr__res_high_po w=0.35 l=50
Xccmi cmi vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ with the sense resistors about 1 ns, which averages the data and the kicks
Xccmt cmt vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* common-mode amplifier
Xmcat cmtail nb_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one trim unit, about 11 uA
Xmcap cmd cmt cmtail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=2 for the loop's gain
Xmcan cmg cmi cmtail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmcld cmd cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low and long, so the diode sits near the gate voltage that xmtop needs
Xmclo cmg cmd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xccmg cmg vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF, the loop's dominant pole

* bit 0
Xmhib0 thb0 thr_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhip0 thb0 thr_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xmhca0 ha0 nb_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ half leg, about 0.68 uA at tt
Xmhcb0 hb0s nb_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhan0 hax0 thr_0 ha0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switches, since a half leg carries at most 44 uA
Xmhas0 vtn thr_7 hax0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhap0 vtp thb0 ha0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhaq0 vtp thrb ha0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbp0 hbx0 thr_0 hb0s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbs0 vtp thrb hbx0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbn0 vtn thb0 hb0s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbq0 vtn thr_7 hb0s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 1
Xmhib1 thb1 thr_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhip1 thb1 thr_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xmhca1 ha1 nb_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2
Xmhcb1 hb1s nb_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2 mult=2
Xmhan1 hax1 thr_1 ha1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhas1 vtn thr_7 hax1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhap1 vtp thb1 ha1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhaq1 vtp thrb ha1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbp1 hbx1 thr_1 hb1s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbs1 vtp thrb hbx1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbn1 vtn thb1 hb1s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbq1 vtn thr_7 hb1s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 2
Xmhib2 thb2 thr_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhip2 thb2 thr_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xmhca2 ha2 nb_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4
Xmhcb2 hb2s nb_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4 mult=4
Xmhan2 hax2 thr_2 ha2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhas2 vtn thr_7 hax2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhap2 vtp thb2 ha2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhaq2 vtp thrb ha2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbp2 hbx2 thr_2 hb2s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbs2 vtp thrb hbx2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbn2 vtn thb2 hb2s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbq2 vtn thr_7 hb2s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 3
Xmhib3 thb3 thr_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhip3 thb3 thr_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xmhca3 ha3 nb_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8
Xmhcb3 hb3s nb_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8 mult=8
Xmhan3 hax3 thr_3 ha3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhas3 vtn thr_7 hax3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhap3 vtp thb3 ha3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhaq3 vtp thrb ha3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbp3 hbx3 thr_3 hb3s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbs3 vtp thrb hbx3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbn3 vtn thb3 hb3s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbq3 vtn thr_7 hb3s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 4
Xmhib4 thb4 thr_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhip4 thb4 thr_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xmhca4 ha4 nb_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16
Xmhcb4 hb4s nb_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16 mult=16
Xmhan4 hax4 thr_4 ha4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhas4 vtn thr_7 hax4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhap4 vtp thb4 ha4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhaq4 vtp thrb ha4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbp4 hbx4 thr_4 hb4s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbs4 vtp thrb hbx4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbn4 vtn thb4 hb4s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbq4 vtn thr_7 hb4s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 5
Xmhib5 thb5 thr_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhip5 thb5 thr_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xmhca5 ha5 nb_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 mult=32
Xmhcb5 hb5s nb_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32 mult=32
Xmhan5 hax5 thr_5 ha5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhas5 vtn thr_7 hax5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhap5 vtp thb5 ha5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhaq5 vtp thrb ha5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbp5 hbx5 thr_5 hb5s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbs5 vtp thrb hbx5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbn5 vtn thb5 hb5s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbq5 vtn thr_7 hb5s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bit 6
Xmhib6 thb6 thr_6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhip6 thb6 thr_6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xmhca6 ha6 nb_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=64 mult=64
Xmhcb6 hb6s nb_dac vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=64 mult=64
Xmhan6 hax6 thr_6 ha6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhas6 vtn thr_7 hax6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhap6 vtp thb6 ha6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhaq6 vtp thrb ha6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbp6 hbx6 thr_6 hb6s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbs6 vtp thrb hbx6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbn6 vtn thb6 hb6s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmhbq6 vtn thr_7 hb6s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends rx_slicer
