Stage A capture margins with the real slicers, SR latches, clock buffer and dividers

* supplies and bias
vsup vdd 0 {vdd}
vgnd vss 0 0
iref iref 0 100u
xbias iref nb_ctle nb_sum nb_dac vdd vss rx_bias
cnb_ctle nb_ctle 0 10f
cnb_sum nb_sum 0 20f

* 800 MHz bench clock through 50 ohm
vckp ckps 0 pulse(0 {vdd} 2n 60p 60p 565p 1.25n)
vckn ckns 0 pulse({vdd} 0 2n 60p 60p 565p 1.25n)
rckp ckps ckp 50
rckn ckns ckn 50

* reset released before the clock starts
vrst rsts 0 pwl(0 {vdd} 1.2n {vdd} 1.3n 0)
rrst rsts rst 1k

* summer output model
* Pattern 1100 at 1.6 Gb/s, so every stream toggles on every one of its bits and each
* capture sees both ends of its window. Edges fall midway between sampling instants.
vpat pat 0 pulse(-1 1 1.76n 40p 40p 1.21n 2.5n)
vcm cm 0 {vdd - 0.4}
ep20 sp20 cm pat 0 0.02
en20 sn20 cm pat 0 -0.02
ep300 sp300 cm pat 0 0.3
en300 sn300 cm pat 0 -0.3
rp20 sp20 inp20 300
rn20 sn20 inn20 300
rp300 sp300 inp300 300
rn300 sn300 inn300 300
* summer drains and wiring
cp20 inp20 0 60f
cn20 inn20 0 60f
cp300 inp300 0 60f
cn300 inn300 0 60f

* one decision and capture path
.subckt capture_path inp inn ckp ckn rst nb_dac capde capee capdo capeo qde qee qdo qeo vdd vss
xclk ckp ckn ck_e ck_o vdd vss rx_clkbuf

xsde inp inn ck_e sde rde vss vss vss vss vss vss vss vss vss vss vss vss vss vss nb_dac vdd vss rx_slicer
xsee inp inn ck_e see ree vss vss vss vss vss vss vss vss vss vss vss vss vss vss nb_dac vdd vss rx_slicer
xsdo inp inn ck_o sdo rdo vss vss vss vss vss vss vss vss vss vss vss vss vss vss nb_dac vdd vss rx_slicer
xseo inp inn ck_o seo reo vss vss vss vss vss vss vss vss vss vss vss vss vss vss nb_dac vdd vss rx_slicer
xlde sde rde qde qdeb vdd vss rx_srlatch
xlee see ree qee qeeb vdd vss rx_srlatch
xldo sdo rdo qdo qdob vdd vss rx_srlatch
xleo seo reo qeo qeob vdd vss rx_srlatch
xf3e qde ck_e q3e q3eb vdd vss rx_dff
xf3o qdo ck_o q3o q3ob vdd vss rx_dff

xdiv1 ck_e ck_o rst ck400i ck400q vdd vss rx_div2
xdiv2 ck400q ck400i rst ck200i ck200 vdd vss rx_div2
xdiv3 ck200i ck200 rst ck100 ck100q vdd vss rx_div2

xade qde ck400q ade0 ade1 vdd vss rx_des2
xaee qee ck400q aee0 aee1 vdd vss rx_des2
xado qdo ck400i ado0 ado1 vdd vss rx_des2
xaeo qeo ck400i aeo0 aeo1 vdd vss rx_des2
xbde0 ade0 ck200 bde_0 bde_2 vdd vss rx_des2
xbde1 ade1 ck200 bde_1 bde_3 vdd vss rx_des2
xbdo0 ado0 ck200 bdo_0 bdo_2 vdd vss rx_des2
xbdo1 ado1 ck200 bdo_1 bdo_3 vdd vss rx_des2
xbee0 aee0 ck200 bee_0 bee_2 vdd vss rx_des2
xbee1 aee1 ck200 bee_1 bee_3 vdd vss rx_des2
xbeo0 aeo0 ck200 beo_0 beo_2 vdd vss rx_des2
xbeo1 aeo1 ck200 beo_1 beo_3 vdd vss rx_des2

* capture clock of each stream, by name
vcapde capde ck400q 0
vcapee capee ck400q 0
vcapdo capdo ck400i 0
vcapeo capeo ck400i 0

* wire loads as in the lane, plus summer tap gates (10 fF) on the data latches
cqde qde 0 25f
cqdeb qdeb 0 25f
cqdo qdo 0 25f
cqdob qdob 0 25f
cq3e q3e 0 20f
cq3eb q3eb 0 20f
cq3o q3o 0 20f
cq3ob q3ob 0 20f
cck_e ck_e 0 60f
cck_o ck_o 0 60f
cck400i ck400i 0 20f
cck400q ck400q 0 20f
cck200 ck200 0 40f
cck200i ck200i 0 10f
cck100 ck100 0 30f
cck100q ck100q 0 5f
cade0 ade0 0 5f
cade1 ade1 0 5f
caee0 aee0 0 5f
caee1 aee1 0 5f
cado0 ado0 0 5f
cado1 ado1 0 5f
caeo0 aeo0 0 5f
caeo1 aeo1 0 5f
* logic inputs and their wiring
cbde_0 bde_0 0 10f
cbde_1 bde_1 0 10f
cbde_2 bde_2 0 10f
cbde_3 bde_3 0 10f
cbdo_0 bdo_0 0 10f
cbdo_1 bdo_1 0 10f
cbdo_2 bdo_2 0 10f
cbdo_3 bdo_3 0 10f
cbee_0 bee_0 0 10f
cbee_1 bee_1 0 10f
cbee_2 bee_2 0 10f
cbee_3 bee_3 0 10f
cbeo_0 beo_0 0 10f
cbeo_1 beo_1 0 10f
cbeo_2 beo_2 0 10f
cbeo_3 beo_3 0 10f
.ends capture_path

* 20 mV and 300 mV overdrive
x20 inp20 inn20 ckp ckn rst nb_dac capde20 capee20 capdo20 capeo20 qde20 qee20 qdo20 qeo20 vdd vss capture_path
x300 inp300 inn300 ckp ckn rst nb_dac capde300 capee300 capdo300 capeo300 qde300 qee300 qdo300 qeo300 vdd vss capture_path

.control
set num_threads=1
option klu

* The last window closes near 11.2 ns at ss, so the run stops at 11.8 ns and keeps only the
* nets that the measures read. A 10 ps step limit moves no margin by more than 1.5 ps
* (0.3 %, at ff) from the 5 ps one, where 20 ps moved the 20 mV windows by 7 ps at tt.
save v(vdd) v(capde20) v(capee20) v(capdo20) v(capeo20) v(qde20) v(qee20) v(qdo20) v(qeo20) v(capde300) v(capee300) v(capdo300) v(capeo300) v(qde300) v(qee300) v(qdo300) v(qeo300)
tran 5p 11.8n 0 10p

* Four captures a stream from 4.5 ns on. The window of a capture opens at the first data
* crossing after the previous capture and closes at the first one after its own. The
* first odd capture, near 5 ns, is still 2 to 3 ps short at 300 mV and serves only as
* the previous capture. Every later one repeats the captures from 9 ns on to 0.3 ps.
let vh = v(vdd)[0] / 2
let worst = 1
foreach od 20 300
  foreach s de ee do eo
    let setup = 1
    let hold = 1
    let tfrom = 4.5e-9
    meas tran tprev when v(cap$s$od)=$&vh cross=1 td=$&tfrom
    repeat 4
      let tfrom = tprev + 10e-12
      meas tran tcap when v(cap$s$od)=$&vh cross=1 td=$&tfrom
      meas tran topen when v(q$s$od)=$&vh cross=1 td=$&tfrom
      let tfrom = tcap + 10e-12
      meas tran tclose when v(q$s$od)=$&vh cross=1 td=$&tfrom
      if tcap - topen < setup
        let setup = tcap - topen
      end
      if tclose - tcap < hold
        let hold = tclose - tcap
      end
      let tprev = tcap
    end
    let setup_ps = setup * 1e12
    let hold_ps = hold * 1e12
    echo "setup_ps_$s$od = $&setup_ps"
    echo "hold_ps_$s$od = $&hold_ps"
    if setup < worst
      let worst = setup
    end
    if hold < worst
      let worst = hold
    end
  end
end
let min_margin_ps = worst * 1e12
echo "min_margin_ps = $&min_margin_ps"
.endc
.include cpu_seconds.inc
.end
