Tap-1 and tap-3 settling in the closed DFE loop, and the tap-3 flip-flop hold margin

* supplies and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
iref iref 0 100u
xbias iref nb_ctle nb_sum nb_dac vdd vss rx_bias
cnb_ctle nb_ctle 0 10f

* 800 MHz bench clock through 50 ohm
vckp ckps 0 pulse(0 {vdd} 1n 60p 60p 565p 1.25n)
vckn ckns 0 pulse({vdd} 0 1n 60p 60p 565p 1.25n)
rckp ckps ckp 50
rckn ckns ckn 50

* CTLE output model, 50 ohm a side
* Ones until 5.78 ns and zeros until 10.78 ns settle every tap, then the pattern 1100
* makes d(n) differ from d(n-2). Edges fall midway between sampling instants.
* With the summer gain near 1.6, 27 mV of input gives about 42 mV at the slicers,
* which with tap-1 at code 8 and tap-3 at code 6 leaves about 20 mV of overdrive on
* the second bit of every pair. The deck prints the overdrive that it reached.
vlead lead 0 pwl(0 2 5.7575n 2 5.7975n 0)
vpat pat lead pulse(-1 1 10.7575n 40p 40p 1.21n 2.5n)
vcm cm 0 1.375
ep srcp cm pat 0 0.0135
en srcn cm pat 0 -0.0135
rinp srcp inp 50
rinn srcn inn 50
cinp inp 0 25f
cinn inn 0 25f

* one closed loop, tap-1 and tap-3 codes set by parameter
.subckt dfe_path inp inn ckp ckn nb_sum nb_dac sep sen ck_e ck_o qdo q3o vdd vss params: tap1=1 tap3=1
xclk ckp ckn ck_e ck_o vdd vss rx_clkbuf

xsume inp inn sep sen qdo qdob qde qdeb q3o q3ob
+ vss vss t1_3 vss vss vss vss vss vss vss vss vss vss t3_2 t3_1 vss vss vss nb_sum nb_dac vdd vss rx_summer
xsumo inp inn sop son qde qdeb qdo qdob q3e q3eb
+ vss vss t1_3 vss vss vss vss vss vss vss vss vss vss t3_2 t3_1 vss vss vss nb_sum nb_dac vdd vss rx_summer
vt1_3 t1_3 0 {tap1 * vdd}
vt3_2 t3_2 0 {tap3 * vdd}
vt3_1 t3_1 0 {tap3 * vdd}

xsde sep sen ck_e sde rde vss vss vss vss vss vss vss vss vss vss vss vss vss vss nb_dac vdd vss rx_slicer
xsee sep sen ck_e see ree vss vss vss vss vss vss vss vss vss vss vss vss vss vss nb_dac vdd vss rx_slicer
xsdo sop son ck_o sdo rdo vss vss vss vss vss vss vss vss vss vss vss vss vss vss nb_dac vdd vss rx_slicer
xseo sop son ck_o seo reo vss vss vss vss vss vss vss vss vss vss vss vss vss vss nb_dac vdd vss rx_slicer
xlde sde rde qde qdeb vdd vss rx_srlatch
xlee see ree qee qeeb vdd vss rx_srlatch
xldo sdo rdo qdo qdob vdd vss rx_srlatch
xleo seo reo qeo qeob vdd vss rx_srlatch

xf3e qde ck_e q3e q3eb vdd vss rx_dff
xf3o qdo ck_o q3o q3ob vdd vss rx_dff

* divider and stage A on the latch outputs and clocks
xdiv1 ck_e ck_o vss ck400i ck400q vdd vss rx_div2
xade qde ck400q ade0 ade1 vdd vss rx_des2
xaee qee ck400q aee0 aee1 vdd vss rx_des2
xado qdo ck400i ado0 ado1 vdd vss rx_des2
xaeo qeo ck400i aeo0 aeo1 vdd vss rx_des2
* stage B inputs and their wiring, estimated
cade0 ade0 0 8f
cade1 ade1 0 8f
caee0 aee0 0 8f
caee1 aee1 0 8f
cado0 ado0 0 8f
cado1 ado1 0 8f
caeo0 aeo0 0 8f
caeo1 aeo1 0 8f
* stage B dividers and wiring, estimated
cck400i ck400i 0 30f
cck400q ck400q 0 30f

* wire loads as in the lane
cw_sep sep 0 15f
cw_sen sen 0 15f
cw_sop sop 0 15f
cw_son son 0 15f
cw_qde qde 0 15f
cw_qdeb qdeb 0 15f
cw_qdo qdo 0 15f
cw_qdob qdob 0 15f
cw_q3e q3e 0 10f
cw_q3eb q3eb 0 10f
cw_q3o q3o 0 10f
cw_q3ob q3ob 0 10f
cw_ck_e ck_e 0 60f
cw_ck_o ck_o 0 60f
.ends dfe_path

* the loop, and copies with tap-1 or tap-3 off that isolate each tap's share
xfull inp inn ckp ckn nb_sum nb_dac sepf senf ckef ckof qdof q3of vdd vss dfe_path tap1=1 tap3=1
xno1 inp inn ckp ckn nb_sum nb_dac sep1 sen1 cke1 cko1 qdo1 q3o1 vdd vss dfe_path tap1=0 tap3=1
xno3 inp inn ckp ckn nb_sum nb_dac sep3 sen3 cke3 cko3 qdo3 q3o3 vdd vss dfe_path tap1=1 tap3=0

* each tap's share of the even summer output
eout outf 0 sepf senf 1
eno1 out1 0 sep1 sen1 1
eno3 out3 0 sep3 sen3 1
eshare1 share1 0 outf out1 1
eshare3 share3 0 outf out3 1

.control
set num_threads=1
tran 5p 17n

let vh = v(vdd)[0] / 2

* settled shares for a decision of 1 and of 0
meas tran one1 find v(share1) at=5.6n
meas tran zero1 find v(share1) at=10.6n
meas tran one3 find v(share3) at=5.6n
meas tran zero3 find v(share3) at=10.6n

* Four even sampling edges of the pattern. Each tap's step is taken from the edge of its
* own input (the odd latch for tap 1, the flip-flop for tap 3) to the sampling edge.
let tap1_worst = 1
let tap3_worst = 1
let od_worst = 1
let tfrom = 12.4n
repeat 4
  meas tran tsample when v(ckef)=$&vh rise=1 td=$&tfrom
  let tback = tsample - 1.2n
  meas tran tstep1 when v(qdof)=$&vh cross=1 td=$&tback
  meas tran tstep3 when v(q3of)=$&vh cross=1 td=$&tback
  meas tran level1 find v(qdof) at=$&tsample
  meas tran level3 find v(q3of) at=$&tsample
  meas tran start1 find v(share1) at=$&tstep1
  meas tran start3 find v(share3) at=$&tstep3
  meas tran end1 find v(share1) at=$&tsample
  meas tran end3 find v(share3) at=$&tsample
  meas tran od find v(outf) at=$&tsample
  if level1 > vh
    let target1 = one1
  else
    let target1 = zero1
  end
  if level3 > vh
    let target3 = one3
  else
    let target3 = zero3
  end
  let part1 = (end1 - start1) / (target1 - start1)
  let part3 = (end3 - start3) / (target3 - start3)
  if part1 < tap1_worst
    let tap1_worst = part1
  end
  if part3 < tap3_worst
    let tap3_worst = part3
  end
  if abs(od) < od_worst
    let od_worst = abs(od)
  end
  let tfrom = tsample + 10p
end
let tap1_settled_pct = 100 * tap1_worst
let tap3_settled_pct = 100 * tap3_worst
let overdrive_min_mv = 1000 * od_worst
let tap1_step_mv = 1000 * abs(zero1 - one1)
let tap3_step_mv = 1000 * abs(zero3 - one3)

* flip-flop hold: from the ck_o edge that loads the odd decision to that decision's change
let hold_worst = 1
let tfrom = 12.4n
repeat 4
  meas tran tclock when v(ckof)=$&vh rise=1 td=$&tfrom
  meas tran tchange when v(qdof)=$&vh cross=1 td=$&tclock
  if tchange - tclock < hold_worst
    let hold_worst = tchange - tclock
  end
  let tfrom = tclock + 10p
end
let dff_hold_ps = 1e12 * hold_worst

echo "tap1_settled_pct = $&tap1_settled_pct"
echo "tap3_settled_pct = $&tap3_settled_pct"
echo "dff_hold_ps = $&dff_hold_ps"
echo "overdrive_min_mv = $&overdrive_min_mv"
echo "tap1_step_mv = $&tap1_step_mv"
echo "tap3_step_mv = $&tap3_step_mv"
.endc
.end
