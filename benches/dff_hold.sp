Hold margin of the tap-3 flip-flop behind a slicer at 300 mV overdrive

* supplies and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
iref iref 0 100u
xbias iref nb_ctle nb_sum nb_dac vdd vss rx_bias

* 800 MHz bench clock through 50 ohm
vckp ckps 0 pulse(0 {vdd} 1n 60p 60p 565p 1.25n)
vckn ckns 0 pulse({vdd} 0 1n 60p 60p 565p 1.25n)
rckp ckps ckp 50
rckn ckns ckn 50
xclk ckp ckn ck_e ck_o vdd vss rx_clkbuf
cw_ck_e ck_e 0 130f
cw_ck_o ck_o 0 130f

* summer output, 300 mV either way, bits changing midway between ck_o edges
* The common mode is the summer's at ff and the source is its load resistor.
vpat pat 0 pulse(-1 1 1.15n 40p 40p 1.21n 2.5n)
vcm cm 0 {vdd - 0.37}
einp sp cm pat 0 0.15
einn sm cm pat 0 -0.15
rinp sp inp 355
rinn sm inn 355
cinp inp 0 100f
cinn inn 0 100f

* odd data slicer, its latch and the loads of the lane on the latch outputs
xsdo inp inn ck_o sdo rdo vss vss vss vss vss vss vss vss vss vss vss vss vss vss nb_dac vdd vss rx_slicer
xldo sdo rdo qdo qdob vdd vss rx_srlatch
cw_qdo qdo 0 40f
cw_qdob qdob 0 40f

* tap-3 flip-flop as in the lane
xf3o qdo ck_o q3o q3ob vdd vss rx_dff
cw_q3o q3o 0 15f
cw_q3ob q3ob 0 15f

* probe flip-flops
* Copies of rx_dff on a buffered copy of qdo, each on an ideal clock whose rising edge
* crosses vdd/2 0 to 480 ps after that of the bench source, in 20 ps steps. A copy is good when it
* ends each period at the level of xf3o. The margin is the latest clock up to which every
* copy is good, less the delay of ck_o after the source, so it is a lower bound on a 20 ps grid.
edbuf dbuf 0 qdo 0 1
vpc0 pc0 0 pulse(0 {vdd} 1635p 40p 40p 585p 1.25n)
xff0 dbuf pc0 pq0 pqb0 vdd vss rx_dff
cpq0 pq0 0 15f
vpc1 pc1 0 pulse(0 {vdd} 1655p 40p 40p 585p 1.25n)
xff1 dbuf pc1 pq1 pqb1 vdd vss rx_dff
cpq1 pq1 0 15f
vpc2 pc2 0 pulse(0 {vdd} 1675p 40p 40p 585p 1.25n)
xff2 dbuf pc2 pq2 pqb2 vdd vss rx_dff
cpq2 pq2 0 15f
vpc3 pc3 0 pulse(0 {vdd} 1695p 40p 40p 585p 1.25n)
xff3 dbuf pc3 pq3 pqb3 vdd vss rx_dff
cpq3 pq3 0 15f
vpc4 pc4 0 pulse(0 {vdd} 1715p 40p 40p 585p 1.25n)
xff4 dbuf pc4 pq4 pqb4 vdd vss rx_dff
cpq4 pq4 0 15f
vpc5 pc5 0 pulse(0 {vdd} 1735p 40p 40p 585p 1.25n)
xff5 dbuf pc5 pq5 pqb5 vdd vss rx_dff
cpq5 pq5 0 15f
vpc6 pc6 0 pulse(0 {vdd} 1755p 40p 40p 585p 1.25n)
xff6 dbuf pc6 pq6 pqb6 vdd vss rx_dff
cpq6 pq6 0 15f
vpc7 pc7 0 pulse(0 {vdd} 1775p 40p 40p 585p 1.25n)
xff7 dbuf pc7 pq7 pqb7 vdd vss rx_dff
cpq7 pq7 0 15f
vpc8 pc8 0 pulse(0 {vdd} 1795p 40p 40p 585p 1.25n)
xff8 dbuf pc8 pq8 pqb8 vdd vss rx_dff
cpq8 pq8 0 15f
vpc9 pc9 0 pulse(0 {vdd} 1815p 40p 40p 585p 1.25n)
xff9 dbuf pc9 pq9 pqb9 vdd vss rx_dff
cpq9 pq9 0 15f
vpc10 pc10 0 pulse(0 {vdd} 1835p 40p 40p 585p 1.25n)
xff10 dbuf pc10 pq10 pqb10 vdd vss rx_dff
cpq10 pq10 0 15f
vpc11 pc11 0 pulse(0 {vdd} 1855p 40p 40p 585p 1.25n)
xff11 dbuf pc11 pq11 pqb11 vdd vss rx_dff
cpq11 pq11 0 15f
vpc12 pc12 0 pulse(0 {vdd} 1875p 40p 40p 585p 1.25n)
xff12 dbuf pc12 pq12 pqb12 vdd vss rx_dff
cpq12 pq12 0 15f
vpc13 pc13 0 pulse(0 {vdd} 1895p 40p 40p 585p 1.25n)
xff13 dbuf pc13 pq13 pqb13 vdd vss rx_dff
cpq13 pq13 0 15f
vpc14 pc14 0 pulse(0 {vdd} 1915p 40p 40p 585p 1.25n)
xff14 dbuf pc14 pq14 pqb14 vdd vss rx_dff
cpq14 pq14 0 15f
vpc15 pc15 0 pulse(0 {vdd} 1935p 40p 40p 585p 1.25n)
xff15 dbuf pc15 pq15 pqb15 vdd vss rx_dff
cpq15 pq15 0 15f
vpc16 pc16 0 pulse(0 {vdd} 1955p 40p 40p 585p 1.25n)
xff16 dbuf pc16 pq16 pqb16 vdd vss rx_dff
cpq16 pq16 0 15f
vpc17 pc17 0 pulse(0 {vdd} 1975p 40p 40p 585p 1.25n)
xff17 dbuf pc17 pq17 pqb17 vdd vss rx_dff
cpq17 pq17 0 15f
vpc18 pc18 0 pulse(0 {vdd} 1995p 40p 40p 585p 1.25n)
xff18 dbuf pc18 pq18 pqb18 vdd vss rx_dff
cpq18 pq18 0 15f
vpc19 pc19 0 pulse(0 {vdd} 2015p 40p 40p 585p 1.25n)
xff19 dbuf pc19 pq19 pqb19 vdd vss rx_dff
cpq19 pq19 0 15f
vpc20 pc20 0 pulse(0 {vdd} 2035p 40p 40p 585p 1.25n)
xff20 dbuf pc20 pq20 pqb20 vdd vss rx_dff
cpq20 pq20 0 15f
vpc21 pc21 0 pulse(0 {vdd} 2055p 40p 40p 585p 1.25n)
xff21 dbuf pc21 pq21 pqb21 vdd vss rx_dff
cpq21 pq21 0 15f
vpc22 pc22 0 pulse(0 {vdd} 2075p 40p 40p 585p 1.25n)
xff22 dbuf pc22 pq22 pqb22 vdd vss rx_dff
cpq22 pq22 0 15f
vpc23 pc23 0 pulse(0 {vdd} 2095p 40p 40p 585p 1.25n)
xff23 dbuf pc23 pq23 pqb23 vdd vss rx_dff
cpq23 pq23 0 15f
vpc24 pc24 0 pulse(0 {vdd} 2115p 40p 40p 585p 1.25n)
xff24 dbuf pc24 pq24 pqb24 vdd vss rx_dff
cpq24 pq24 0 15f

.control
set num_threads=1
option klu

* The last check falls 1.1 ns after the fifth ck_o edge from 2.5 ns (9.13 ns at ff), so
* the run stops at 9.5 ns and keeps only the nets that the measures read. The edges at
* 3.03 and 4.28 ns give the hold of those from 5.53 ns on to 0.03 ps at ff, so the loop
* has settled by the first one. A 10 ps step limit moves dff_hold_ps by 0.45 ps from the
* 2 ps one and turns no probe.
save v(vdd) v(ckns) v(ck_o) v(qdo) v(q3o)
save v(pq0) v(pq1) v(pq2) v(pq3) v(pq4) v(pq5) v(pq6) v(pq7) v(pq8) v(pq9) v(pq10) v(pq11) v(pq12) v(pq13) v(pq14) v(pq15) v(pq16) v(pq17) v(pq18) v(pq19) v(pq20) v(pq21) v(pq22) v(pq23) v(pq24)
tran 2p 9.5n 0 10p

let vh = v(vdd)[0] / 2
let failed = 0

* hold time left by the loop
* From each ck_o edge to the change of the decision that it starts.
let hold_worst = 1
let tfrom = 2.5n
repeat 5
  let tclock = -1
  let tchange = -1
  meas tran tclock when v(ck_o)=$&vh rise=1 td=$&tfrom
  if tclock < 0
    let failed = failed + 1
    let tclock = tfrom + 1.25n
  end
  meas tran tchange when v(qdo)=$&vh cross=1 td=$&tclock
  if tchange < 0 | tchange > tclock + 1.25n
    let failed = failed + 1
  end
  if tchange - tclock < hold_worst
    let hold_worst = tchange - tclock
  end
  let tfrom = tclock + 10p
end
let dff_hold_ps = 1e12 * hold_worst

* probe flip-flops against xf3o
* Each ck_o edge loads the old decision, so q3o toggles every period.
let last = vh
let tfrom = 2.5n
repeat 5
  let tclock = -1
  meas tran tclock when v(ck_o)=$&vh rise=1 td=$&tfrom
  let tcheck = tclock + 1.1n
  let level_ref = 99
  meas tran level_ref find v(q3o) at=$&tcheck
  if (level_ref - vh) * (last - vh) > 0
    let failed = failed + 1
  end
  let last = level_ref
  let tfrom = tclock + 10p
end
let good = 0
let index = 0
let stop = 0
foreach node pq0 pq1 pq2 pq3 pq4 pq5 pq6 pq7 pq8 pq9 pq10 pq11 pq12 pq13 pq14 pq15 pq16 pq17 pq18 pq19 pq20 pq21 pq22 pq23 pq24
  let wrong = 0
  let tfrom = 2.5n
  repeat 5
    let tclock = -1
    meas tran tclock when v(ck_o)=$&vh rise=1 td=$&tfrom
    if tclock < 0
      let failed = failed + 1
      let tclock = tfrom + 1.25n
    end
    let tcheck = tclock + 1.1n
    let level_ref = 99
    let level_probe = 99
    meas tran level_ref find v(q3o) at=$&tcheck
    meas tran level_probe find v($node) at=$&tcheck
    if level_ref > 90 | level_probe > 90
      let failed = failed + 1
    end
    if (level_ref - vh) * (level_probe - vh) < 0
      let wrong = wrong + 1
    end
    let tfrom = tclock + 10p
  end
  if wrong = 0 & stop = 0
    let good = index + 1
  else
    let stop = 1
  end
  let index = index + 1
end
let clock_delay = -1
meas tran ckn_edge when v(ckns)=$&vh rise=1 td=2.5n
meas tran cko_edge when v(ck_o)=$&vh rise=1 td=2.5n
let clock_delay = cko_edge - ckn_edge
if clock_delay < 0 | clock_delay > 300p | good < 1
  let failed = failed + 1
end
let dff_hold_margin_ps = 20 * (good - 1) - 1e12 * clock_delay

echo "failed_measures = $&failed"
echo "dff_hold_ps = $&dff_hold_ps"
if failed = 0
  echo "dff_hold_margin_ps = $&dff_hold_margin_ps"
end
.endc
.include cpu_seconds.inc
.end
