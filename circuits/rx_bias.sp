* rx_bias: iref mirrored into the nb_* gate biases, nb_dac partly from a slicer input-pair replica
.subckt rx_bias iref nb_ctle nb_sum nb_dac vdd vss

* reference diode
* 64 um at l=1 holds iref near 0.6 V, so the legs see nearly the same vsd
xmref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=16 mult=16
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror legs
* half of the reference each, 50 uA
xmctle nb_ctle iref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=8 mult=8
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsum nb_sum iref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=8 mult=8
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* 31 uA, about five eighths of nb_dac at tt
xmdac nb_dac iref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=5 mult=5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* output diodes
* two fingers of the w=2 l=0.5 unit, 25 uA each, so nb_* is the unit's gate voltage
xdctle nb_ctle nb_ctle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdsum nb_sum nb_sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xddac nb_dac nb_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* slicer input-pair replica
* The trim step grows with the DAC current less an offset that is largest at ff,
* so the replica gives only three eighths of nb_dac at tt and the mirror the rest.
* A larger share starves the summer taps at ss, which share nb_dac.
* cm_replica copies the summer output common mode on 1/48 of a load at 25 uA.
xrcm vdd cm_replica vss sky130_fd_pr__res_high_po_0p69 l=32
xmcm cm_replica nb_sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* one seventh of an input device on its share of the tail switch, about 90 uA at tt
xmpair pair_drain cm_replica pair_source vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmtail pair_source vdd vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
+ ad=0.1624 as=0.1624 pd=1.7 ps=1.7
xdpair pair_drain pair_drain vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=16 mult=16
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdacrep nb_dac pair_drain vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=3 mult=3
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* decoupling
* about 0.8 pF each, against tail drain kickback through cgd of the wide mirrors
xcctle nb_ctle vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcsum nb_sum vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcdac nb_dac vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends rx_bias
