* rx_summer: half-rate CML summer with a three-tap DFE
.subckt rx_summer inp inn outp outn d1p d1n d2p d2n d3p d3n tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0 tap3_4 tap3_3 tap3_2 tap3_1 tap3_0 cal short nb_sum nb_dac vdd vss

* loads
* 5.73 um wide for matching. l=5 gives about 355 ohm at tt and a 0.43 V drop at
* 2.4 mA. We took the gain down to 2.7 dB here rather than grow the taps further,
* because a 0.55 V drop at ss left the slicers a low input common mode.
xr_loadp vdd outp vss sky130_fd_pr__res_high_po_5p73 l=5
xr_loadn vdd outn vss sky130_fd_pr__res_high_po_5p73 l=5

* input pair
* l=0.25 because the output conductance at l=0.15 cost 10 % of the load,
* w=16 for about 4 dB of gain with 0.45 V left across the tail
xm_inp outn inp tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_inn outp inn tail vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tail
* 50 units, 1.25 mA
xm_tail tail nb_sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=50 mult=50 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap bias filter
* About 20 kohm and 0.8 pF keep the kicks of the tap legs off nb_dac,
* which the slicer DACs share.
xr_filter nb_dac nb_tap vss sky130_fd_pr__res_high_po_0p35 l=20
xc_filter nb_tap vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* taps 2 and 3 off in short mode
xm_short_inv_n shortb short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_short_inv_p shortb short vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm_late_pass nb_tap shortb nb_late vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_late_off nb_late short vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dump pair
* Tap current that no decision steers is split equally into both loads here,
* so the output common mode does not move with the codes or with cal. The
* gate sits about 0.5 V below vdd so the pair is off when it carries nothing.
* At vdd it conducted at zero current and shunted outp to outn.
* lvt w=10 takes the whole 1.1 mA of cal with dump still near 0.4 V at ss.
* A standard-Vt pair left dump at 0.33 V, the DAC legs lost current in cal
* and the common mode moved 18 mV.
xm_dumpp outp dump_gate dump vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm_dumpn outn dump_gate dump vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* lvt diode at 12.5 uA from a w=1.08 mirror, about 0.5 V below vdd
xm_dump_ref_p dump_gate dump_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_dump_ref_n dump_gate nb_tap vss vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.5 ad=0.313 as=0.313 pd=2.74 ps=2.74

* 0.2 pF
xc_dump_gate dump_gate vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* cal
* In use the tap cascodes take dump_gate, so the DAC legs hold still while the
* pair tail dips at each decision edge. Recharging the legs gave a 10 %
* overshoot with slow recovery.
xm_cas_n cas cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_cas_p cas cal dump_gate vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 0.2 pF against the cascode gate kick
xc_cas cas vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* tap-1 pair
* lvt w=5.5, 0.55 mA at full scale. A wider pair slowed the tail and cost
* settling (97.7 % at ss with w=7).
xm_tap1p outp tap1_gp tap1_tail vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.59 as=1.59 pd=11.58 ps=11.58
xm_tap1n outn tap1_gn tap1_tail vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.59 as=1.59 pd=11.58 ps=11.58

* tap-1 sign
* Transmission gates apply the sign ahead of one pair, because a second
* pair with the crossed drains left a floating tail that each edge charged
* through the outputs.
xm_tap1_sign_inv_n tap1_5b tap1_5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap1_sign_inv_p tap1_5b tap1_5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 2 and 4 um, because the drawn pair gate carries about 8 fF of wiring on top of
* its own gate and 1 and 2 um left the tap-1 step 93.6 % settled at tt (extracted)
xm_tap1_gp_sn tap1_gp tap1_5b d1p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_tap1_gp_sp tap1_gp tap1_5 d1p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_tap1_gp_xn tap1_gp tap1_5 d1n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_tap1_gp_xp tap1_gp tap1_5b d1n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_tap1_gn_sn tap1_gn tap1_5b d1n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_tap1_gn_sp tap1_gn tap1_5 d1n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_tap1_gn_xn tap1_gn tap1_5 d1p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_tap1_gn_xp tap1_gn tap1_5b d1p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tap-1 cascode and cal
* w=8 keeps the tail node small for settling. At ss the cascode runs near
* triode with all taps at full scale, which costs 7 % of tap-1 range there.
* The cal switch stays at w=12, so the legs sit as high in cal as in use and
* the common mode holds.
xm_tap1_use tap1_tail cas tap1_sum vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_tap1_cal dump cal tap1_sum vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tap-1 DAC legs
* unit w=1.8 l=0.5 is about 18 uA, 6.5 mV a step at tt, for a full scale of
* 1.25 times the cable's h1 at CTLE code 0 with 5 % to spare at ff
xm_tap1_src4 tap1_leg4 nb_tap vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 m=16 mult=16 ad=0.522 as=0.522 pd=4.18 ps=4.18
xm_tap1_on4 tap1_sum tap1_4 tap1_leg4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap1_off4 dump tap1_4b tap1_leg4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap1_src3 tap1_leg3 nb_tap vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 m=8 mult=8 ad=0.522 as=0.522 pd=4.18 ps=4.18
xm_tap1_on3 tap1_sum tap1_3 tap1_leg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap1_off3 dump tap1_3b tap1_leg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap1_src2 tap1_leg2 nb_tap vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 m=4 mult=4 ad=0.522 as=0.522 pd=4.18 ps=4.18
xm_tap1_on2 tap1_sum tap1_2 tap1_leg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap1_off2 dump tap1_2b tap1_leg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap1_src1 tap1_leg1 nb_tap vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 m=2 mult=2 ad=0.522 as=0.522 pd=4.18 ps=4.18
xm_tap1_on1 tap1_sum tap1_1 tap1_leg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap1_off1 dump tap1_1b tap1_leg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap1_src0 tap1_leg0 nb_tap vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
xm_tap1_on0 tap1_sum tap1_0 tap1_leg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap1_off0 dump tap1_0b tap1_leg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tap-1 bit inverters
xm_tap1_inv4_n tap1_4b tap1_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap1_inv4_p tap1_4b tap1_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm_tap1_inv3_n tap1_3b tap1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap1_inv3_p tap1_3b tap1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm_tap1_inv2_n tap1_2b tap1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap1_inv2_p tap1_2b tap1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm_tap1_inv1_n tap1_1b tap1_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap1_inv1_p tap1_1b tap1_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm_tap1_inv0_n tap1_0b tap1_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap1_inv0_p tap1_0b tap1_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* tap-2 pair
* lvt w=3.2, 0.33 mA at full scale
xm_tap2p outp tap2_gp tap2_tail vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xm_tap2n outn tap2_gn tap2_tail vss sky130_fd_pr__nfet_01v8_lvt w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98

* tap-2 sign
* 1 and 2 um, because the same latch drives tap 1 of the other summer, and 2 and
* 4 um here took that tap's loop from 98.6 to 97.6 % settled at ss (extracted)
xm_tap2_sign_inv_n tap2_4b tap2_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap2_sign_inv_p tap2_4b tap2_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm_tap2_gp_sn tap2_gp tap2_4b d2p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_tap2_gp_sp tap2_gp tap2_4 d2p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_tap2_gp_xn tap2_gp tap2_4 d2n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_tap2_gp_xp tap2_gp tap2_4b d2n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_tap2_gn_sn tap2_gn tap2_4b d2n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_tap2_gn_sp tap2_gn tap2_4 d2n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_tap2_gn_xn tap2_gn tap2_4 d2p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_tap2_gn_xp tap2_gn tap2_4b d2p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap-2 cascode and cal
* cascode wide enough to keep the legs in saturation at ss, cal switch the same
xm_tap2_use tap2_tail cas tap2_sum vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm_tap2_cal dump cal tap2_sum vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* tap-2 DAC legs
* unit w=2.2 l=0.5 is about 22 uA, 8.1 mV a step at tt, for 1.25 times the
* cable's h2 at ff with 5 % to spare
xm_tap2_src3 tap2_leg3 nb_late vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.5 m=8 mult=8 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm_tap2_on3 tap2_sum tap2_3 tap2_leg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap2_off3 dump tap2_3b tap2_leg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap2_src2 tap2_leg2 nb_late vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.5 m=4 mult=4 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm_tap2_on2 tap2_sum tap2_2 tap2_leg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap2_off2 dump tap2_2b tap2_leg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap2_src1 tap2_leg1 nb_late vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.5 m=2 mult=2 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm_tap2_on1 tap2_sum tap2_1 tap2_leg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap2_off1 dump tap2_1b tap2_leg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap2_src0 tap2_leg0 nb_late vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
xm_tap2_on0 tap2_sum tap2_0 tap2_leg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap2_off0 dump tap2_0b tap2_leg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tap-2 bit inverters
xm_tap2_inv3_n tap2_3b tap2_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap2_inv3_p tap2_3b tap2_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm_tap2_inv2_n tap2_2b tap2_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap2_inv2_p tap2_2b tap2_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm_tap2_inv1_n tap2_1b tap2_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap2_inv1_p tap2_1b tap2_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm_tap2_inv0_n tap2_0b tap2_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap2_inv0_p tap2_0b tap2_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* tap-3 pair
* lvt w=1.4, 0.19 mA at full scale
xm_tap3p outp tap3_gp tap3_tail vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xm_tap3n outn tap3_gn tap3_tail vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38

* tap-3 sign
xm_tap3_sign_inv_n tap3_4b tap3_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap3_sign_inv_p tap3_4b tap3_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm_tap3_gp_sn tap3_gp tap3_4b d3p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_tap3_gp_sp tap3_gp tap3_4 d3p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_tap3_gp_xn tap3_gp tap3_4 d3n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_tap3_gp_xp tap3_gp tap3_4b d3n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_tap3_gn_sn tap3_gn tap3_4b d3n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_tap3_gn_sp tap3_gn tap3_4 d3n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_tap3_gn_xn tap3_gn tap3_4 d3p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_tap3_gn_xp tap3_gn tap3_4b d3p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap-3 cascode and cal
* cascode wide enough to keep the legs in saturation at ss, cal switch the same
xm_tap3_use tap3_tail cas tap3_sum vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_tap3_cal dump cal tap3_sum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tap-3 DAC legs
* unit w=1.28 l=0.5 is about 13 uA, 4.4 mV a step at tt, for 1.25 times the
* cable's h3 at ff with 10 % to spare
xm_tap3_src3 tap3_leg3 nb_late vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.5 m=8 mult=8 ad=0.371 as=0.371 pd=3.14 ps=3.14
xm_tap3_on3 tap3_sum tap3_3 tap3_leg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap3_off3 dump tap3_3b tap3_leg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap3_src2 tap3_leg2 nb_late vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.5 m=4 mult=4 ad=0.371 as=0.371 pd=3.14 ps=3.14
xm_tap3_on2 tap3_sum tap3_2 tap3_leg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap3_off2 dump tap3_2b tap3_leg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap3_src1 tap3_leg1 nb_late vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.5 m=2 mult=2 ad=0.371 as=0.371 pd=3.14 ps=3.14
xm_tap3_on1 tap3_sum tap3_1 tap3_leg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap3_off1 dump tap3_1b tap3_leg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap3_src0 tap3_leg0 nb_late vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.5 ad=0.371 as=0.371 pd=3.14 ps=3.14
xm_tap3_on0 tap3_sum tap3_0 tap3_leg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap3_off0 dump tap3_0b tap3_leg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* tap-3 bit inverters
xm_tap3_inv3_n tap3_3b tap3_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap3_inv3_p tap3_3b tap3_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm_tap3_inv2_n tap3_2b tap3_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap3_inv2_p tap3_2b tap3_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm_tap3_inv1_n tap3_1b tap3_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap3_inv1_p tap3_1b tap3_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm_tap3_inv0_n tap3_0b tap3_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_tap3_inv0_p tap3_0b tap3_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends rx_summer

