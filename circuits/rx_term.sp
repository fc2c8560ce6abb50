* rx_term: 2 x 46 ohm to an on-chip vcm
.subckt rx_term inp inn vcm vdd vss

* termination legs
* Eight 2.85 um legs a side, 368 ohm each. The poly heads are about a third of
* every leg, so the body alone is much less than 46 ohm.
xrtp inp vcm vss sky130_fd_pr__res_high_po w=2.85 l=1.97 mult=8 m=8
xrtn inn vcm vss sky130_fd_pr__res_high_po w=2.85 l=1.97 mult=8 m=8

* vcm divider
* three equal 12 k legs set vcm at 2/3 of vdd (1.2 V) for 50 uA
xrtop vdd vcm vss sky130_fd_pr__res_high_po w=1 l=36
xrbot1 vcm vmid vss sky130_fd_pr__res_high_po w=1 l=36
xrbot2 vmid vss vss sky130_fd_pr__res_high_po w=1 l=36

* vcm decoupling
* 2.6 pF against 8 k puts the common-mode corner near 8 MHz
xcvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends rx_term
