* rx_bias: iref mirrored into the nb_* gate biases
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
xmdac nb_dac iref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=8 mult=8
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* output diodes
* two fingers of the w=2 l=0.5 unit, 25 uA each, so nb_* is the unit's gate voltage
xdctle nb_ctle nb_ctle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdsum nb_sum nb_sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* nb_dac is a plain mirror for now, not the slicer input-pair replica, so the
* trim step in mV will follow the slicer gm over corners instead of tracking it
xddac nb_dac nb_dac vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* decoupling
* about 0.8 pF each, against tail drain kickback through cgd of the wide mirrors
xcctle nb_ctle vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcsum nb_sum vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcdac nb_dac vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends rx_bias
