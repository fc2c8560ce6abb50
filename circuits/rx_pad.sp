* rx_pad: pad plate, ESD diodes and strap to the core
.subckt rx_pad pad core vdd vss

* pad plate
* A mim capacitor stands in for the plate's estimated 50 fF to substrate,
* because a block may hold kit devices only.
xplate pad vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* esd diodes
* 70 um2 each brings plate, diodes and strap to about 200 fF at vcm.
* The kit's default rs_int leaves about 1e-11 ohm in series, and ngspice then
* leaks microamps of rounding current that pull vcm down. The kit's own
* coefficients (981 and 600) without the 1e-12 give 14 and 9 ohm for 70 um2.
xdesdn vss pad sky130_fd_pr__diode_pw2nd_05v5 area=70 perim=34 rs_int=981
xdesdp pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=70 perim=34 rs_int=600

* pad to core strap
* 25 poly legs in parallel give about 4 ohm, which rx_term takes off its own legs
xstrap pad core vss sky130_fd_pr__res_high_po w=5.73 l=0.5 mult=25 m=25
.ends rx_pad
