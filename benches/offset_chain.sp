Residual offset after calibration through CTLE, summer and slicers

* supplies and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
iref iref 0 100u
xbias iref nb_ctle nb_sum nb_dac vdd vss rx_bias

* termination with no signal, so the CTLE inputs sit at vcm
xterm inp inn vcm vdd vss rx_term
cinp inp 0 200f
cinn inn 0 200f

* CTLE at its lowest boost
vcal cal 0 0
xctle inp inn cp cn vss vss vss vss cal vcm nb_ctle vdd vss rx_ctle
* both summers and the wiring
ccp cp 0 40f
ccn cn 0 40f

* offset source at the summer input, half in each leg
vofp cp sp dc 0
vofn sn cn dc 0

* even summer, taps at code 0 and decisions static
xsum sp sn op on vdd vss vdd vss vdd vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ cal vss nb_sum nb_dac vdd vss rx_summer
cop op 0 15f
con on 0 15f

* clock, 800 MHz through the buffer's output resistance
vck ckd 0 pulse(0 {vdd} 0.5n 60p 60p 565p 1.25n)
rck ckd ck 50

* data and error slicers with their latches, thresholds at zero
* Each run reads the first decision, which the operating point leaves in reset.
vtd5 td5 0 0
vtd4 td4 0 0
vtd3 td3 0 0
vtd2 td2 0 0
vtd1 td1 0 0
vtd0 td0 0 0
vte5 te5 0 0
vte4 te4 0 0
vte3 te3 0 0
vte2 te2 0 0
vte1 te1 0 0
vte0 te0 0 0
xsd op on ck sd rd td5 td4 td3 td2 td1 td0 vss vss vss vss vss vss vss vss nb_dac vdd vss rx_slicer
xse op on ck se re te5 te4 te3 te2 te1 te0 vss vss vss vss vss vss vss vss nb_dac vdd vss rx_slicer
xld sd rd qd qdb vdd vss rx_srlatch
xle se re qe qeb vdd vss rx_srlatch
cqd qd 0 30f
cqdb qdb 0 30f
cqe qe 0 30f
cqeb qeb 0 30f

.control
set num_threads=1
* KLU factors the extracted summer about three times faster than the default solver
option klu
let vsupply = @vsup[dc]
let half = vsupply / 2

* searches keep their state in the constant plot across runs
let lo = vector(2)
let hi = vector(2)
let code = vector(2)
let mag = 0
let bit = 0
let qlast = 0
let mid = 0
let lov = 0
let hiv = 0
let resid = vector(2)
let saturated = 0
let nstep = 0
let which = 0
let qd_now = 0
let qe_now = 0
let first = vector(2)
let nbis = 0
let reuse = 0
let data_mid = vector(9)
let error_q = vector(9)

* trim search with cal asserted
* Both slicers are searched at once for the code where the decision at zero input
* differs from the one at code -31. The search does not assume the trim's sign.
alter vcal dc = vsupply
let lo[0] = -31
let lo[1] = -31
let hi[0] = 32
let hi[1] = 32
let code[0] = -31
let code[1] = -31
let nstep = 0
while nstep lt 8
  let mag = abs(code[0])
  let bit = vsupply * (code[0] lt 0)
  alter vtd5 dc = bit
  foreach k 0 1 2 3 4
    let bit = vsupply * (floor(mag / 2^$k) - 2 * floor(mag / 2^($k + 1)))
    alter vtd$k dc = $&bit
  end
  let mag = abs(code[1])
  let bit = vsupply * (code[1] lt 0)
  alter vte5 dc = bit
  foreach k 0 1 2 3 4
    let bit = vsupply * (floor(mag / 2^$k) - 2 * floor(mag / 2^($k + 1)))
    alter vte$k dc = $&bit
  end
  if nstep eq 7
    break
  end
  tran 5p 1.1n
  meas tran qdlast find v(qd) at=1.05n
  meas tran qelast find v(qe) at=1.05n
  let qd_now = qdlast gt half
  let qe_now = qelast gt half
  destroy
  if nstep eq 0
    let first[0] = qd_now
    let first[1] = qe_now
  else
    if qd_now eq first[0]
      let lo[0] = code[0]
    else
      let hi[0] = code[0]
    end
    if qe_now eq first[1]
      let lo[1] = code[1]
    else
      let hi[1] = code[1]
    end
  end
  let code[0] = floor((lo[0] + hi[0]) / 2)
  let code[1] = floor((lo[1] + hi[1]) / 2)
  if nstep eq 6
    let code[0] = min(hi[0], 31)
    let code[1] = min(hi[1], 31)
  end
  let nstep = nstep + 1
end

* a slicer that never changes its decision is out of trim range
if hi[0] gt 31 | hi[1] gt 31
  let saturated = 1
end

* trip points at the summer input with cal released
* Bisection on the offset source, 9 steps over +-60 mV for each slicer in turn.
* A positive mid raises the summer input, so a one means the trip point is lower.
* The data slicer's runs also keep the error slicer's decision. The error slicer's
* search takes it for as long as it visits the same offsets, since a second run
* there would be the same circuit at the same input.
alter vcal dc = 0
let which = 0
while which lt 2
  let lov = -0.06
  let hiv = 0.06
  let nbis = 0
  while nbis lt 9
    let mid = (lov + hiv) / 2
    let reuse = 0
    if which eq 1
      if mid eq data_mid[nbis]
        let reuse = 1
      end
    end
    if reuse eq 1
      let qlast = error_q[nbis]
    else
      let bit = -mid / 2
      alter vofp dc = bit
      alter vofn dc = bit
      tran 5p 1.1n
      if which eq 0
        meas tran qfound find v(qd) at=1.05n
        meas tran qother find v(qe) at=1.05n
        let data_mid[nbis] = mid
        let error_q[nbis] = qother
      else
        meas tran qfound find v(qe) at=1.05n
      end
      let qlast = qfound
      destroy
    end
    if qlast gt half
      let hiv = mid
    else
      let lov = mid
    end
    let nbis = nbis + 1
  end
  let resid[which] = (lov + hiv) / 2
  let which = which + 1
end

let trim_data_code = code[0]
let trim_error_code = code[1]
let resid_data_mv = 1000 * resid[0]
let resid_error_mv = 1000 * resid[1]
let offset_residual_mv = 1000 * max(abs(resid[0]), abs(resid[1]))
echo "trim_saturated = $&saturated"
echo "trim_data_code = $&trim_data_code"
echo "trim_error_code = $&trim_error_code"
echo "resid_data_mv = $&resid_data_mv"
echo "resid_error_mv = $&resid_error_mv"
* A trip point at the edge of the search prints no figure, so the row fails.
if saturated eq 0 & offset_residual_mv lt 59
  echo "offset_residual_mv = $&offset_residual_mv"
end
.endc
.end
