* rx_ctle: source-degenerated ctle with eight boost codes
.subckt rx_ctle inp inn outp outn boost_2 boost_1 boost_0 short cal vcm nbias vdd vss

* loads
* two 760 ohm legs a side, 380 ohm with 1 mA puts the output near vdd - 0.38 V
xrlp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=5.41 mult=2 m=2
xrln vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=5.41 mult=2 m=2

* input isolation
* 4 x 10 um series pfets, about 220 ohm in use, open the gates from the pads in cal
xmip inp cal gp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=4 mult=4
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin inn cal gn vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=4 mult=4
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
* 5 um is plenty to hold the open gates at vcm in cal, as they draw no current
xmvp gp calb vcm vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xmvn gn calb vcm vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair
* lvt at 40 um, l=0.15, to leave the tails 0.4 V under a 1.14 V input common mode at ss
xm1 outn gp s1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 mult=8
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2 outp gn s2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=8 mult=8
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* tails
* 1 mA a side in two halves of the w=2 l=0.5 unit, one on a gate that short grounds.
* 42 units rather than 40 because the tail sits near 0.4 V against 0.85 V in the bias diode.
xmt1a s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=21 mult=21
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt1b s1 nhalf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=21 mult=21
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2a s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=21 mult=21
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2b s2 nhalf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=21 mult=21
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* short mode gate
xmhpass nbias shortb nhalf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhoff nhalf short vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* base degeneration
* 2 x 350 ohm sets the top code, with every switched leg open
xrsbp s1 sm vss sky130_fd_pr__res_high_po w=2.85 l=1.81
xrsbn sm s2 vss sky130_fd_pr__res_high_po w=2.85 l=1.81

* resistor legs
* Each leg closes when its boost bit is low, so conductance falls by about
* 1 mS a half per code and the lowest code has the least degeneration.
* Switch widths follow the leg weights, so ron is the same share of every leg
* (about 19 % at ss) and the code steps stay even.
xrr0p s1 r0p vss sky130_fd_pr__res_high_po w=2.85 l=7.34
xrr0n s2 r0n vss sky130_fd_pr__res_high_po w=2.85 l=7.34
xsr0 r0p boostb_0 r0n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
xrr1p s1 r1p vss sky130_fd_pr__res_high_po w=2.85 l=3.04
xrr1n s2 r1n vss sky130_fd_pr__res_high_po w=2.85 l=3.04
xsr1 r1p boostb_1 r1n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xrr2p s1 r2p vss sky130_fd_pr__res_high_po w=2.85 l=0.89
xrr2n s2 r2n vss sky130_fd_pr__res_high_po w=2.85 l=0.89
xsr2 h2p boostb_2 h2n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 mult=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* shelf in leg 2
* Leg 2 is closed at codes 0 to 3 only. Its capacitor opens the leg at low frequency, so
* those codes lose about 2 dB of gain below roughly 50 MHz, which shortens the long tail
* that the taps can't reach.
* five 25.5 um units, 6.6 pF
xcs2p r2p h2p sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5 m=5 mf=5
xcs2n r2n h2n sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5 m=5 mf=5
* about 2.9 kohm sets the depth, shallow enough for code 0 to peak under 2 dB at ff
xrs2p r2p h2p vss sky130_fd_pr__res_high_po w=2.85 l=25
xrs2n r2n h2n vss sky130_fd_pr__res_high_po w=2.85 l=25

* capacitor legs
* 330 fF a side per code, grounded through the switch so it gets full gate drive.
* Switch widths follow the cap weights for ron times c near 37 ps at ss, a 4 GHz pole.
xcc0p s1 c0p sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7
xcc0n s2 c0n sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7
xsc0p c0p boost_0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xsc0n c0n boost_0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xcc1p s1 c1p sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xcc1n s2 c1n sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xsc1p c1p boost_1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 mult=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xsc1n c1n boost_1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2 mult=2
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xcc2p s1 c2p sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
xcc2n s2 c2n sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
xsc2p c2p boost_2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 mult=4
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xsc2n c2n boost_2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=4 mult=4
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* control inverters
xib0n boostb_0 boost_0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xib0p boostb_0 boost_0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xib1n boostb_1 boost_1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xib1p boostb_1 boost_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xib2n boostb_2 boost_2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xib2p boostb_2 boost_2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xicn calb cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xicp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xisn shortb short vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xisp shortb short vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rx_ctle
