Slicer offset, trim and threshold bench

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0

* bias block, 100 uA reference
* It has its own supply, so vsup reads the slicer and its latch alone.
vsupb vddb 0 {vdd}
iref iref 0 100u
xbias iref nb_ctle nb_sum nb_dac vddb vss rx_bias

* clock, 800 MHz through the buffer's output resistance
vck ckd 0 pulse(0 {vdd} 0.5n 60p 60p 565p 1.25n)
rck ckd ck 50

* differential input, a dc level for the searches and an alternating pattern
vpat pat 0 pulse(-1 1 0.2n 20p 20p 1.23n 2.5n)
epat dp 0 pat 0 0
vctr vd dp dc 0

* summer output, 300 ohm a side
* The common mode comes from a replica of one summer load carrying half the summer's
* current (tail and every tap), so it follows the corner as the summer does, 0.37 V
* (ff) to 0.47 V (ss) below vdd. Its legs see about 1.3 V against 0.4 V or less in the
* summer, so they are about 15 % fewer than half the summer's units. That matches the
* summer at ss, the corner of the timing budget, and reads about 20 mV high at tt and ff.
xrcm vddb cmr vss sky130_fd_pr__res_high_po_5p73 l=5
xmcm_tail cmr nb_sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=21 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcm_tap1 cmr nb_dac vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 m=13 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmcm_tap2 cmr nb_dac vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.5 m=7 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmcm_tap3 cmr nb_dac vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.5 m=6 ad=0.371 as=0.371 pd=3.14 ps=3.14
* short mode turns taps 2 and 3 off, so its copy has the tail and tap 1 alone
xrcms vddb cmrs vss sky130_fd_pr__res_high_po_5p73 l=5
xmcms_tail cmrs nb_sum vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=21 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcms_tap1 cmrs nb_dac vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.5 m=13 ad=0.522 as=0.522 pd=4.18 ps=4.18
* eshort switches the input from the cable copy to the short-mode copy
ecm cm cmx cmr 0 1
eshort cmx 0 cmrs cmr 0
einp sp cm vd 0 0.5
einn sm cm vd 0 -0.5
rinp sp inp 300
rinn sm inn 300
* summer drains, wiring and the other slicer on the same outputs
cinp inp 0 100f
cinn inn 0 100f

* codes
vt5 trim_5 0 0
vt4 trim_4 0 0
vt3 trim_3 0 0
vt2 trim_2 0 0
vt1 trim_1 0 0
vt0 trim_0 0 0
vh7 thr_7 0 0
vh6 thr_6 0 0
vh5 thr_5 0 0
vh4 thr_4 0 0
vh3 thr_3 0 0
vh2 thr_2 0 0
vh1 thr_1 0 0
vh0 thr_0 0 0

* device under test and its sr latch
xdut inp inn ck sn rn trim_5 trim_4 trim_3 trim_2 trim_1 trim_0
+ thr_7 thr_6 thr_5 thr_4 thr_3 thr_2 thr_1 thr_0 nb_dac vdd vss rx_slicer
xlat sn rn q qb vdd vss rx_srlatch
* tap switches, rx_dff, rx_des2 and wiring on each latch output
cq q 0 30f
cqb qb 0 30f

* the kit's switch, 1 in a mismatch sample
.csparam mismatch = mc_mm_switch

.control
set num_threads=1
let vsupply = @vsup[dc]
let half = vsupply / 2
save v(q) v(qb) v(sn) v(rn) v(ck) v(cmr) v(cmrs) i(vsup)

* The searches run with the first clock edge 0.1 ns in, since the circuit sits at its
* operating point until then, and the delay run keeps the netlist's timing. The pattern
* carries no signal in a search, but its edges place time steps, so it moves 0.4 ns
* earlier with the clock. Moving the clock alone shifted trip points by up to 5 uV.
alter @vck[pulse] = [ 0 $&vsupply 0.1n 60p 60p 565p 1.25n ]
alter @vpat[pulse] = [ 1 -1 1.05n 20p 20p 1.23n 2.5n ]

* search state, kept in the constant plot across runs
let halfspan = 0 * vector(13)
let centre = 0 * vector(13)
let tcode = 0 * vector(13)
let hcode = 0 * vector(13)
let thresh = 0 * vector(13)
let lo = 0
let hi = 0
let mid = 0
let qend = 0
let mag = 0
let bit = 0
let ctr = 0
let step = 0
let best = 0
let bestoff = 1
let npass = 0
let passes = 13
let nbis = 0
let decision_ps = 0
let latch_ps = 0
let slicer_current_ua = 0
let input_cm_mv = 0
let input_cm_short_mv = 0

* walk of the trim towards the crossing, as the offset calibration steps it
let walk = 1
let walks = 0
let walks_max = 12
let below = 0
let above = 32
let next = 0
let latest = 0
let q_above = 0
let q_below = 0
let reuse = 0
let probe = 0
let probe_q = 0
let probe_at = 10
let probing = 0
let first_q = 0
let near = 0
let far = 0
let skip = 0
let crossed = 0
let trim_done = 0
let trim_saturated = 0
let trim_unfinished = 0

* passes: raw, trim +31 and -31, the trim walk (pass 3, repeated), the trip point at the
* code where it stops, thr +127 and -127, the delay run at the chosen code, then thr 0,
* +127 and -127 at the short-mode common mode
let halfspan[0] = 0.25
let halfspan[1] = 0.2
let halfspan[2] = 0.2
let halfspan[4] = 0.1
let halfspan[7] = 0.3
let halfspan[8] = 0.3
let halfspan[10] = 0.1
let halfspan[11] = 0.3
let halfspan[12] = 0.3
let tcode[1] = 31
let tcode[2] = -31
let hcode[7] = 127
let hcode[8] = -127
let hcode[11] = 127
let hcode[12] = -127

* A sample is judged on the trimmed offset alone, so it searches from code 0 without
* the full-scale passes, and leaves the ranges and the delay to the corner runs.
if mismatch gt 0
  let passes = 7
  let walks_max = 32
end

while npass lt passes
  if npass = 1
    let centre[1] = thresh[0] + 0.08
    let centre[2] = thresh[0] - 0.08
  end

  * The calibration walks from code 0 towards the crossing and stops at the first
  * code whose trip point has crossed zero. Codes are counted along that walk
  * (walk = +1 raises the trip point), below is the furthest code not yet crossed and
  * above the nearest crossed one. A corner run starts at the code that the average step
  * predicts, then steps one code at a time until below and above are adjacent. A sample
  * halves the span between below and above instead, which lands on the walk's code
  * because the trim is monotonic, in five runs where the walk takes up to 32.
  if npass = 3
    if walks = 0
      let walk = 1 - 2 * (thresh[0] gt 0)
      let next = 1
      if mismatch eq 0
        let step = (thresh[1] - thresh[2]) / 62
        let next = floor(abs(thresh[0]) / step + 0.5)
      end
    else
      if latest gt below
        let next = above - 1
      else
        let next = below + 1
      end
    end
    if mismatch gt 0
      let next = floor((below + above) / 2)
    end
    if next le below
      let next = below + 1
    end
    if next ge above
      let next = above - 1
    end
    let tcode[3] = walk * next
  end
  if npass ge 7
    let tcode[npass] = 0
  end
  if npass eq 9
    let tcode[9] = best
    let hcode[9] = 0
  end
  if npass ge 7
    if npass lt 9
      let centre[npass] = thresh[0] + 0.4 * (1 - 2 * (hcode[npass] lt 0))
    end
  end

  * the short-mode passes search about their own trip point at code 0
  if npass eq 10
    alter epat gain = 0
    alter eshort gain = 1
    let centre[10] = thresh[0]
  end
  if npass gt 10
    let centre[npass] = thresh[10] + 0.4 * (1 - 2 * (hcode[npass] lt 0))
  end

  * sign and magnitude onto the code sources
  let mag = abs(tcode[npass])
  let bit = vsupply * (tcode[npass] lt 0)
  alter vt5 dc = bit
  let bit = vsupply * (floor(mag / 16) - 2 * floor(mag / 32))
  alter vt4 dc = bit
  let bit = vsupply * (floor(mag / 8) - 2 * floor(mag / 16))
  alter vt3 dc = bit
  let bit = vsupply * (floor(mag / 4) - 2 * floor(mag / 8))
  alter vt2 dc = bit
  let bit = vsupply * (floor(mag / 2) - 2 * floor(mag / 4))
  alter vt1 dc = bit
  let bit = vsupply * (mag - 2 * floor(mag / 2))
  alter vt0 dc = bit
  let mag = abs(hcode[npass])
  let bit = vsupply * (hcode[npass] lt 0)
  alter vh7 dc = bit
  let bit = vsupply * (floor(mag / 64) - 2 * floor(mag / 128))
  alter vh6 dc = bit
  let bit = vsupply * (floor(mag / 32) - 2 * floor(mag / 64))
  alter vh5 dc = bit
  let bit = vsupply * (floor(mag / 16) - 2 * floor(mag / 32))
  alter vh4 dc = bit
  let bit = vsupply * (floor(mag / 8) - 2 * floor(mag / 16))
  alter vh3 dc = bit
  let bit = vsupply * (floor(mag / 4) - 2 * floor(mag / 8))
  alter vh2 dc = bit
  let bit = vsupply * (floor(mag / 2) - 2 * floor(mag / 4))
  alter vh1 dc = bit
  let bit = vsupply * (mag - 2 * floor(mag / 2))
  alter vh0 dc = bit

  * decision and latch delay at 20 mV overdrive about the trimmed threshold
  if npass eq 9
    alter vctr dc = bestoff
    alter epat gain = 0.02
    alter @vck[pulse] = [ 0 $&vsupply 0.5n 60p 60p 565p 1.25n ]
    alter @vpat[pulse] = [ -1 1 0.2n 20p 20p 1.23n 2.5n ]
    tran 2p 12.5n
    meas tran dec_set trig v(ck) val=half rise=1 td=2.9n targ v(sn) val=half fall=1 td=2.9n
    meas tran dec_reset trig v(ck) val=half rise=1 td=4.15n targ v(rn) val=half fall=1 td=4.15n
    meas tran lat_qrise trig v(sn) val=half fall=1 td=2.9n targ v(q) val=half rise=1 td=2.9n
    meas tran lat_qbfall trig v(sn) val=half fall=1 td=2.9n targ v(qb) val=half fall=1 td=2.9n
    meas tran lat_qbrise trig v(rn) val=half fall=1 td=4.15n targ v(qb) val=half rise=1 td=4.15n
    meas tran lat_qfall trig v(rn) val=half fall=1 td=4.15n targ v(q) val=half fall=1 td=4.15n
    meas tran isup avg i(vsup) from=2.25n to=12.25n
    let decision_ps[0] = 1e12 * max(dec_set, dec_reset)
    let latch_ps[0] = 1e12 * max(max(lat_qrise, lat_qbfall), max(lat_qbrise, lat_qfall))
    let slicer_current_ua[0] = -1e6 * isup
    let input_cm_mv[0] = 1000 * (vsupply - v(cmr)[0])
    destroy
    alter @vck[pulse] = [ 0 $&vsupply 0.1n 60p 60p 565p 1.25n ]
    alter @vpat[pulse] = [ 1 -1 1.05n 20p 20p 1.23n 2.5n ]
  end

  * A walk step needs only the decision at zero input, as the calibration sees it.
  if npass eq 3
    alter vctr dc = 0
    tran 5p 3.3n
    meas tran qlast find v(q) at=3.25n
    let qend = qlast
    destroy
    let crossed = ((qend gt half) ne (thresh[0] lt 0))
  end

  * bisection on the third decision of a three-cycle run
  let lo = centre[npass] - halfspan[npass]
  let hi = centre[npass] + halfspan[npass]
  let nbis = 0
  let probe_at = 10
  let skip = (npass eq 0) | (npass eq 4) | (npass eq 10)
  if npass eq 3
    let nbis = 12
  end

  * A sample starts its walk from the sign of the raw offset, which the first step gives
  if npass eq 0
    if mismatch gt 0
      let nbis = 11
    end
  end
  if npass eq 9
    let nbis = 12
    let lo = bestoff
    let hi = bestoff
  end
  while nbis lt 12
    let mid = (lo + hi) / 2

    * The raw, trimmed and short-mode searches are centred where the trip point is expected,
    * and it nearly always lies within 1/32 of the half span of the centre (3.1 mV for the
    * trimmed search), where steps 2 to 5 all move towards the centre. These searches take
    * the sixth step's point second. If the trip point lies between it and the centre, steps
    * 2 to 5 are implied and skipped. If not, the search goes on from step 2 and keeps that
    * decision in case it reaches the same point.
    let probing = 0
    if nbis eq 1 & skip
      let skip = 0
      let probing = 1
      let near = lo
      let far = hi
      if first_q gt half
        let near = hi
        let far = lo
      end
      let probe = far
      foreach k 1 2 3 4 5
        let probe = (near + probe) / 2
      end
      let mid = probe
    end

    * decisions already taken
    * The first step at the chosen code is the walk's run at zero input, so it takes
    * that decision instead of running the same circuit again.
    let reuse = 0
    if mid eq probe_at
      let reuse = 1
      let qend = probe_q
    end
    if npass eq 4 & nbis eq 0 & mid eq 0
      if tcode[4] eq walk * above
        let reuse = 1
        let qend = q_above
      end
      if tcode[4] eq walk * below
        let reuse = 1
        let qend = q_below
      end
    end
    if reuse eq 0
      alter vctr dc = mid
      tran 5p 3.3n
      meas tran qlast find v(q) at=3.25n
      let qend = qlast
      if npass eq 10
        let input_cm_short_mv[0] = 1000 * (vsupply - v(cmrs)[0])
      end
      destroy
    end
    if nbis eq 0
      let first_q = qend
    end
    if probing
      if (qend gt half) ne (first_q gt half)
        if first_q gt half
          let lo = mid
        else
          let hi = mid
        end
        let nbis = 6
      else
        let probe_at = mid
        let probe_q = qend
      end
    else
      if qend gt half
        let hi = mid
      else
        let lo = mid
      end
      let nbis = nbis + 1
    end
  end
  let thresh[npass] = (lo + hi) / 2

  * A raw trip point of exactly zero needs no trim.
  if npass = 0
    if thresh[0] = 0
      let trim_done = 1
      let bestoff = 0
    end
  end

  * walk bookkeeping
  if npass = 3
    let walks = walks + 1
    let latest = next
    if crossed
      let above = next
      let q_above = qend
    else
      let below = next
      let q_below = qend
    end
    if above - below le 1
      let trim_done = 1
      let best = walk * above
    end
    if below ge 31
      let trim_done = 1
      let trim_saturated = 1
      let best = walk * 31
    end
    if trim_done = 0
      if walks ge walks_max
        let trim_unfinished = 1
        let trim_done = 1
        let best = walk * latest
      end
    end
  end
  if npass = 4
    let bestoff = thresh[4]
  end

  * the trip point is bisected once, at the code where the walk stops
  let npass = npass + 1
  if npass = 1
    if mismatch gt 0
      let npass = 3
    end
  end
  if npass = 3
    if trim_done
      let npass = 7
    end
  end
  if npass = 4
    if trim_done
      let tcode[4] = best
    else
      let npass = 3
    end
  end
  if npass = 5
    let npass = 7
  end
end

let offset_raw_mv = 1000 * thresh[0]
let trim_step_mv = 1000 * step
let trim_range_mv = 1000 * min(thresh[1] - thresh[0], thresh[0] - thresh[2])
let offset_trimmed_mv = 1000 * abs(bestoff)
let thr_step_mv = 1000 * (thresh[7] - thresh[8]) / 254
let thr_range_mv = 1000 * min(thresh[7] - thresh[0], thresh[0] - thresh[8])
let thr_step_short_mv = 1000 * (thresh[11] - thresh[12]) / 254
let thr_range_short_mv = 1000 * min(thresh[11] - thresh[10], thresh[10] - thresh[12])
print thresh tcode walks below above
if mismatch eq 0
  echo "input_cm_mv = $&input_cm_mv"
  echo "decision_ps = $&decision_ps"
  echo "latch_ps = $&latch_ps"
  echo "slicer_current_ua = $&slicer_current_ua"
end
if mismatch eq 0
  echo "offset_raw_mv = $&offset_raw_mv"
  echo "trim_step_mv = $&trim_step_mv"
  echo "trim_range_mv = $&trim_range_mv"
end
echo "trim_code = $&best"
echo "trim_walks = $&walks"
if trim_saturated
  echo "trim_saturated = 1"
end
* an unfinished walk leaves the row without a figure
if trim_unfinished eq 0
  echo "offset_trimmed_mv = $&offset_trimmed_mv"
end
if mismatch eq 0
  echo "thr_step_mv = $&thr_step_mv"
  echo "thr_range_mv = $&thr_range_mv"
  echo "input_cm_short_mv = $&input_cm_short_mv"
  echo "thr_step_short_mv = $&thr_step_short_mv"
  echo "thr_range_short_mv = $&thr_range_short_mv"
end
.endc
.include cpu_seconds.inc
.end
