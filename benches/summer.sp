Pohdri rx_summer bench

* supplies
vsum vdd_sum 0 {vdd}
vbench vdd 0 {vdd}
vgnd vss 0 0

* bias
iref iref 0 100u
xbias iref nb_ctle nb_sum nb_dac vdd vss rx_bias

* CTLE side, 50 ohm a side at the middle of its output common mode
vinp srcp 0 dc 1.375 ac 0.5
vinn srcn 0 dc 1.375 ac 0.5 180
rinp srcp inp 50
rinn srcn inn 50

* tap-1 decision from an rx_srlatch
* The op runs hold sn or rn low through voff_sn/voff_rn. In the settling run
* both rest high and the pulses act like slicer outputs through 200 ohm: sn at
* 0.2 ns sets d1 = 1, rn at 1 ns gives d1 = 0 and sn at 3 ns d1 = 1 again.
vpulse_rn pulse_rn offs_rn pwl(0 0 1n 0 1.04n {-vdd} 1.4n {-vdd} 1.44n 0)
voff_rn offs_rn 0 {vdd}
vpulse_sn pulse_sn offs_sn pwl(0 0 0.2n 0 0.24n {-vdd} 0.6n {-vdd} 0.64n 0 3n 0 3.04n {-vdd} 3.4n {-vdd} 3.44n 0)
voff_sn offs_sn 0 {vdd}
rsn pulse_sn sn 200
rrn pulse_rn rn 200
csn sn vss 5f
crn rn vss 5f
xlatch sn rn d1p d1n vdd vss rx_srlatch
* wiring and the other loads on the latch outputs (other summer, rx_dff, rx_des2), estimated
cd1p d1p vss 25f
cd1n d1n vss 25f

* taps 2 and 3 decisions, static
vd2p d2p 0 {vdd}
vd2n d2n 0 0
vd3p d3p 0 {vdd}
vd3n d3n 0 0

* codes and modes
vt1_5 tap1_5 0 0
vt1_4 tap1_4 0 0
vt1_3 tap1_3 0 0
vt1_2 tap1_2 0 0
vt1_1 tap1_1 0 0
vt1_0 tap1_0 0 0
vt2_4 tap2_4 0 0
vt2_3 tap2_3 0 0
vt2_2 tap2_2 0 0
vt2_1 tap2_1 0 0
vt2_0 tap2_0 0 0
vt3_4 tap3_4 0 0
vt3_3 tap3_3 0 0
vt3_2 tap3_2 0 0
vt3_1 tap3_1 0 0
vt3_0 tap3_0 0 0
vcal cal 0 0
vshort short 0 0

xdut inp inn outp outn d1p d1n d2p d2n d3p d3n
+ tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0 tap3_4 tap3_3 tap3_2 tap3_1 tap3_0
+ cal short nb_sum nb_dac vdd_sum vss rx_summer

* two slicers, clock held low so the load is the precharge-phase input
xsl1 outp outn vss sl1 rl1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss nb_dac vdd vss rx_slicer
xsl2 outp outn vss sl2 rl2 vss vss vss vss vss vss vss vss vss vss vss vss vss vss nb_dac vdd vss rx_slicer
* route from the summer's pins to the slicers, about 40 um of metal 3
cwp outp vss 5f
cwn outn vss 5f

.control
set num_threads=1
option klu

* Every op here starts again from junction initialisation. At ff no op converged
* within the 100 Newton iterations of the direct attempt, and each then went on to gmin
* stepping, so the ops go straight to gmin stepping, in steps of 30 rather than 10.
option noopiter
option gminfactor=30

* results live in the const plot, because every op run opens a new plot
setplot const
let vh = 0
let high = 0
let low = 0
let code = 0
let bit = 0
let level = 0
let swing = vector(32)
let range0 = 0
let range1 = 0
let range0_mv = 0
let range1_mv = 0
let tap1_range_mv = 0
let tap1_bits = 0
let cm_use = 0
let cm_cal = 0
let supply_ma = 0
let cm_shift_mv = 0
let cm_shift_signed_mv = 0
let tap2_range_mv = 0
let tap3_range_mv = 0
let cm_drop_mv = 0
let mark = 0
let fall_pct = 0
let rise_pct = 0
let settled_pct = 0
let vmid = 0
let v10 = 0
let v90 = 0
let d1_edge_ps = 0
let gain_db = 0
let pole_ghz = 0
let edge = 0
let bits = 0
let stride = 0
let good = 0
let index = 0
op
let vh = v(vdd)

* tap-1 magnitude sweep, sign 0, decision 1 then 0
let code = 0
while code < 32
  foreach k 0 1 2 3 4
    let bit = floor(code / 2^$k) - 2 * floor(code / 2^($k + 1))
    let level = vh * bit
    alter vt1_$k dc = $&level
  end
  alter voff_sn dc = 0
  alter voff_rn dc = $&vh
  op
  let high = v(outp) - v(outn)
  alter voff_rn dc = 0
  alter voff_sn dc = $&vh
  op
  let low = v(outp) - v(outn)
  let swing[code] = (low - high) / 2
  let code = code + 1
end
let range0 = swing[31]

* sign 1 at full scale
alter vt1_5 dc = $&vh
alter voff_sn dc = 0
alter voff_rn dc = $&vh
op
let high = v(outp) - v(outn)
alter voff_rn dc = 0
alter voff_sn dc = $&vh
op
let low = v(outp) - v(outn)
let range1 = (high - low) / 2
alter vt1_5 dc = 0

let tap1_range_mv = 1000 * min(range0, range1)
echo "tap1_range_mv = $&tap1_range_mv"
let range0_mv = 1000 * range0
let range1_mv = 1000 * range1
echo "tap1_range_sign0_mv = $&range0_mv"
echo "tap1_range_sign1_mv = $&range1_mv"

* monotonic bits, dropping LSBs until every step has the sign of full scale
let bits = 5
while bits > 0
  let stride = 2^(5 - bits)
  let good = 1
  let index = 0
  while index + stride < 32
    if swing[index + stride] <= swing[index]
      let good = 0
    end
    let index = index + stride
  end
  if good > 0
    let tap1_bits = bits
    let bits = 0
  else
    let bits = bits - 1
  end
end
echo "tap1_bits = $&tap1_bits"

* main path, all taps at full scale
foreach name vt1_4 vt1_3 vt1_2 vt1_1 vt1_0 vt2_3 vt2_2 vt2_1 vt2_0 vt3_3 vt3_2 vt3_1 vt3_0
  alter $name dc = $&vh
end
alter voff_sn dc = 0
alter voff_rn dc = $&vh
ac dec 40 1e6 50e9
let response = db(v(outp) - v(outn))
meas ac gain_low find response at=1e6
let gain_db = gain_low
let edge = gain_low - 3
meas ac f3db when response=$&edge fall=1
let pole_ghz = f3db / 1e9
echo "gain_db = $&gain_db"
echo "pole_ghz = $&pole_ghz"

* common mode in use and in cal, all taps at full scale
op
let cm_use = (v(outp) + v(outn)) / 2
let supply_ma = -1000 * i(vsum)
alter vcal dc = $&vh
op
let cm_cal = (v(outp) + v(outn)) / 2
alter vcal dc = 0
let cm_shift_signed_mv = 1000 * (cm_cal - cm_use)
let cm_shift_mv = abs(cm_shift_signed_mv)
let cm_drop_mv = 1000 * (vh - cm_use)
echo "cm_shift_mv = $&cm_shift_mv"
echo "cm_shift_signed_mv = $&cm_shift_signed_mv"
echo "cm_drop_mv = $&cm_drop_mv"
echo "supply_ma = $&supply_ma"

* taps 2 and 3 at full scale alone
foreach name vt1_4 vt1_3 vt1_2 vt1_1 vt1_0 vt3_3 vt3_2 vt3_1 vt3_0
  alter $name dc = 0
end
op
let high = v(outp) - v(outn)
alter vd2p dc = 0
alter vd2n dc = $&vh
op
let low = v(outp) - v(outn)
let tap2_range_mv = 500 * (low - high)
alter vd2p dc = $&vh
alter vd2n dc = 0
foreach name vt2_3 vt2_2 vt2_1 vt2_0
  alter $name dc = 0
end
foreach name vt3_3 vt3_2 vt3_1 vt3_0
  alter $name dc = $&vh
end
op
let high = v(outp) - v(outn)
alter vd3p dc = 0
alter vd3n dc = $&vh
op
let low = v(outp) - v(outn)
let tap3_range_mv = 500 * (low - high)
alter vd3p dc = $&vh
alter vd3n dc = 0
echo "tap2_range_mv = $&tap2_range_mv"
echo "tap3_range_mv = $&tap3_range_mv"
foreach name vt1_4 vt1_3 vt1_2 vt1_1 vt1_0 vt2_3 vt2_2 vt2_1 vt2_0
  alter $name dc = $&vh
end

* tap-1 step, measured from the 50 % point of d1p on both edges
alter voff_sn dc = $&vh
alter voff_rn dc = $&vh
* The last measure falls 1.8 ns after the rising d1p edge (4.87 ns at ss), so the run
* stops at 5 ns. A 5 ps step limit takes a fifth of the time points of the 1 ps one and
* moves settled_pct by 0.006 points and d1_edge_ps by 0.23 ps at most (both at ff).
tran 1p 5n 0 5p
let diff = v(outp) - v(outn)
let vmid = vh / 2
meas tran t_fall when v(d1p)=$&vmid fall=1
meas tran t_rise when v(d1p)=$&vmid rise=1 td=2n
let mark = t_fall - 200p
meas tran fall_start find diff at=$&mark
let mark = t_fall + 210p
meas tran fall_sample find diff at=$&mark
let mark = t_fall + 1.8n
meas tran fall_end find diff at=$&mark
let mark = t_rise - 200p
meas tran rise_start find diff at=$&mark
let mark = t_rise + 210p
meas tran rise_sample find diff at=$&mark
let mark = t_rise + 1.8n
meas tran rise_end find diff at=$&mark
let fall_pct = 100 - abs(100 - 100 * (fall_sample - fall_start) / (fall_end - fall_start))
let rise_pct = 100 - abs(100 - 100 * (rise_sample - rise_start) / (rise_end - rise_start))
let settled_pct = min(fall_pct, rise_pct)
echo "settled_pct = $&settled_pct"
let v10 = 0.1 * vh
let v90 = 0.9 * vh
meas tran edge_a when v(d1p)=$&v10 rise=1 td=2n
meas tran edge_b when v(d1p)=$&v90 rise=1 td=2n
let d1_edge_ps = 1e12 * (edge_b - edge_a)
echo "d1_edge_ps = $&d1_edge_ps"

.endc
.include cpu_seconds.inc
.end
