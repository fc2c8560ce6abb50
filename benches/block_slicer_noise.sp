Pohdri block run: slicer input noise at the start of its evaluation

* A StrongARM integrates its input pair's noise from the clock edge until its outputs have fallen
* by one pfet threshold and the latch takes over. The input-referred density at the start of that
* window comes from one instance with the clock held high and its pair drains held 0.1 V below
* vdd (the latch nfets off), and the window's length from a second instance clocked as in the
* lane. The block runs of rxlane copy this deck into the run folder with .include lines for the
* kit header and the netlist under the title line, and fill the .param lines below from the tap
* deck and rx_lane.sp. Rerun that copy with ngspice -b from the run folder.

* filled by the program: summer output common mode, wire loads of rx_lane
.param common_mode=1.378
.param wire_ck_e=60f
.param wire_ck_o=60f
.param wire_nb_dac=30f

vsup vdd 0 {vdd}
iref iref 0 100u

xbias iref nb_ctle nb_sum nb_dac vdd 0 rx_bias
vcm cm 0 dc {common_mode}
vin din 0 dc 0 ac 1
ep inp cm din 0 0.5
en inn cm din 0 -0.5

* clock held high and the pair drains held just below vdd, through noiseless bench resistors
vck_held ck_held 0 dc {vdd}
xheld inp inn ck_held sn_held rn_held 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 nb_dac vdd 0 rx_slicer
vdrain drain 0 dc {vdd - 0.1}
rdrainp drain xheld.xp 10 noisy=0
rdrainn drain xheld.xn 10 noisy=0
csn_held sn_held 0 5f
crn_held rn_held 0 5f

* the same slicer clocked through the clock buffer, inputs balanced
vckp ckp_src 0 pulse(0 {vdd} 270p 60p 60p 565p 1250p)
vckn ckn_src 0 pulse(0 {vdd} 895p 60p 60p 565p 1250p)
rckp ckp_src ckp 50
rckn ckn_src ckn 50
xclk ckp ckn ck_e ck_o vdd 0 rx_clkbuf

* the other slicer, the flip-flop and the divider on ck_e, and two slicers on ck_o, estimated
cck_e ck_e 0 35f
cck_o ck_o 0 65f
cw_ck_e ck_e 0 {wire_ck_e}
cw_ck_o ck_o 0 {wire_ck_o}
cw_nb_dac nb_dac 0 {wire_nb_dac}
xclocked cm cm ck_e sn_clocked rn_clocked 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 nb_dac vdd 0 rx_slicer
csn_clocked sn_clocked 0 5f
crn_clocked rn_clocked 0 5f

.control
set num_threads=1

* KLU breaks .noise, so this deck runs on the default solver
op
let vtp_latch = abs(@m.xclocked.xmlp_p.msky130_fd_pr__pfet_01v8[vth])
print vtp_latch
noise v(xheld.xp, xheld.xn) vin dec 20 1meg 1t
set wr_singlescale
set wr_vecnames
set numdgt=12
setplot noise1
wrdata slicer_noise_spectrum.dat inoise_spectrum

* The 1 ps print step is also the step limit, so every timepoint up to the stop is that of a
* longer run. The window ends by 1.8 ns at ss, and the run stops at 2 ns.
tran 1p 2n
let out_cm = (v(xclocked.op) + v(xclocked.on)) / 2
let ck_e = v(ck_e)
wrdata slicer_noise_window.dat out_cm ck_e
rusage all
.endc
.end
