* ctle bench: peaking and dc gain of the eight boost codes

* source, pads, termination and ctle
.subckt ctle_path inp inn outp outn b2 b1 b0 short cal nb nbs nbd vctle vdd vss
vsp sp vss dc 0 ac 0.5
vsn sn vss dc 0 ac 0.5 180
rsp sp cp 50
rsn sn cn 50
ccp cp padp 100n
ccn cn padn 100n
xpadp padp inp vdd vss rx_pad
xpadn padn inn vdd vss rx_pad
xterm inp inn vcm vdd vss rx_term
xctle inp inn outp outn b2 b1 b0 short cal vcm nb vctle vss rx_ctle

* summer load
* both summers with taps at zero and static decisions, and the lane's wiring estimate
xsume outp outn sep sen vdd vss vdd vss vdd vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ cal short nbs nbd vdd vss rx_summer
xsumo outp outn sop son vdd vss vdd vss vdd vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ cal short nbs nbd vdd vss rx_summer
cwp outp vss 25f
cwn outn vss 25f
.ends ctle_path

* supplies and bias
vdd vdd 0 {vdd}
vctle0 vctle0 0 {vdd}
iref iref 0 100u
xbias iref nb_ctle nb_sum nb_dac vdd 0 rx_bias

* codes
xp0 ip0 in0 op0 on0 0 0 0 0 0 nb_ctle nb_sum nb_dac vctle0 vdd 0 ctle_path
xp1 ip1 in1 op1 on1 0 0 vdd 0 0 nb_ctle nb_sum nb_dac vdd vdd 0 ctle_path
xp2 ip2 in2 op2 on2 0 vdd 0 0 0 nb_ctle nb_sum nb_dac vdd vdd 0 ctle_path
xp3 ip3 in3 op3 on3 0 vdd vdd 0 0 nb_ctle nb_sum nb_dac vdd vdd 0 ctle_path
xp4 ip4 in4 op4 on4 vdd 0 0 0 0 nb_ctle nb_sum nb_dac vdd vdd 0 ctle_path
xp5 ip5 in5 op5 on5 vdd 0 vdd 0 0 nb_ctle nb_sum nb_dac vdd vdd 0 ctle_path
xp6 ip6 in6 op6 on6 vdd vdd 0 0 0 nb_ctle nb_sum nb_dac vdd vdd 0 ctle_path
xp7 ip7 in7 op7 on7 vdd vdd vdd 0 0 nb_ctle nb_sum nb_dac vdd vdd 0 ctle_path

* bandwidth reference
* An ideal 6 dB shelf (10 and 20 MHz) ahead of a 2.00 GHz pole goes through the same
* measure as code 0. It must read 2.03 GHz, where a measure from its dc gain gives 5.3 GHz.
vref rin 0 dc 0 ac 1
rref1 rin rshelf 1k
cref1 rin rshelf 15.915p
rref2 rshelf 0 1k
eref rbuf 0 rshelf 0 1
rref3 rbuf rout 1k
cref3 rout 0 79.577f

* cal and short mode at code 0
vctlec vctlec 0 {vdd}
vctles vctles 0 {vdd}
xpcal ipc inc opc onc 0 0 0 0 vdd nb_ctle nb_sum nb_dac vctlec vdd 0 ctle_path
xpshort ips ins ops ons 0 0 0 vdd 0 nb_ctle nb_sum nb_dac vctles vdd 0 ctle_path

.control
set num_threads=1

op
let out_cm_v = (v(op0)+v(on0))/2
let in_cm_v = (v(ip0)+v(in0))/2
let ctle_current_ma = -i(vctle0)*1000
let out_cm_cal_v = (v(opc)+v(onc))/2
let cal_cm_shift_mv = (out_cm_cal_v-out_cm_v)*1000
let ctle_current_cal_ma = -i(vctlec)*1000
let ctle_current_short_ma = -i(vctles)*1000
print out_cm_v in_cm_v ctle_current_ma
print out_cm_cal_v cal_cm_shift_mv ctle_current_cal_ma ctle_current_short_ma

* The shelf in leg 2 moves the gain from a few MHz up, so dc is read at 100 kHz. The gain
* is taken at the ctle pins, where the coupling capacitors' 17 kHz corner does not enter.
ac dec 100 1e5 4e10
let k = 0
while k < 8
  let gain = db((v(op{$&k})-v(on{$&k}))/(v(ip{$&k})-v(in{$&k})))
  meas ac dc_db find gain at=1e5
  meas ac hf_db find gain at=800e6
  let peak_code{$&k}_db = hf_db - dc_db
  let dc_gain_code{$&k}_db = dc_db
  print peak_code{$&k}_db dc_gain_code{$&k}_db
  let k = k + 1
end

let peak_lowest_db = peak_code0_db
let peak_top_db = peak_code7_db
let dc_gain_lowest_db = dc_gain_code0_db
print peak_lowest_db peak_top_db dc_gain_lowest_db

* bandwidth from the mid-band gain
* Code 0 has every capacitor leg open, so above the shelf its gain is flat up to the input
* and output poles. Mid-band is its largest gain below 2 GHz. The dc gain sits a shelf's
* depth lower and would put the -3 dB point far too high.
let gain_lowest = db((v(op0)-v(on0))/(v(ip0)-v(in0)))
let gain_reference = db(v(rout)/v(rin))
foreach response lowest reference
  meas ac mid_{$response}_db max gain_{$response} from=1e5 to=2e9
  meas ac bw_{$response}_hz when gain_{$response}=mid_{$response}_db-3 fall=1
  let bw_{$response}_ghz = bw_{$response}_hz/1e9
end
print mid_lowest_db bw_lowest_ghz
print bw_reference_ghz
.endc
.end
