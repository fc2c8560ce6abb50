Design notes
============

Each entry records a failure met while designing, its cause and the change
that fixed it. Figures name the bench and corner that showed them and come
from the schematic unless said otherwise.

Pad diodes and the VCM divider
------------------------------

The first ctle run showed the input common mode at 1.11 V instead of 1.2 V.
The kit diodes' default series resistance is about 1e-11 ohm, and ngspice
then leaks microamps through them into the 8 kohm divider. We pass ``rs_int``
(600 and 981, the kit's own coefficients without the 1e-12) on each instance,
which gives a sane series resistance and leaves VCM at 2/3 of vdd.

Pad strap and the 200 fF budget
-------------------------------

A block holds kit devices only, so the pad plate is a 53 fF MIM capacitor and
pad and core are joined by a 4 ohm strap of 25 poly legs. ``rx_term`` takes
the 4 ohm off its legs (46 ohm a side). The strap's poly carries 39 fF, which
counts in the 200 fF, so the diodes were resized to 70 um2 each. The kit's
``m=0.5`` on the poly parasitic holds only under ngspice's hsa behaviour,
which signoff sets; without it the parasitic doubles.

CTLE tail headroom
------------------

With standard-Vt input devices the sources sat at 0.27 V at tt, the tails
were in triode, and the CTLE drew 1.75 mA. LVT input and cal pairs raise the
sources to 0.44 V. The tails use 42 units, not 40, because they sit at 0.4 V
against 0.85 V in the bias diode. The CTLE now draws 1.98 mA at tt.

CTLE output common mode over corners
------------------------------------

The output is 1.425 V at tt but 1.278 V at ss and 1.570 V at ff (bench
``ctle``), because the load resistors and vdd move together. The summer input
window of 1.3 to 1.45 V is met at tt only. This is still open.

Summer dump pair shunted the outputs
------------------------------------

With the dump pair's gates at vdd and no current in it (all taps at full
scale), the pair conducted between ``outp`` and ``outn`` and tap-1 lost about
10 % of its range (bench ``summer``, tt). The gate now comes from an lvt
diode about 0.5 V below vdd, so the pair is off when it carries nothing.

Summer input pair output conductance
------------------------------------

At l=0.15 the input pair's output conductance took 10 % off the 413 ohm load
(tap-1 range 137 mV, tt). We moved to w=16 l=0.25, which gives 4 dB of gain
and a 6.5 GHz pole at tt, and sized the DAC units for 160 mV.

Floating tail of the crossed sign pair
--------------------------------------

Two tap pairs with crossed drains, selected by the sign, left the idle pair's
tail floating. Each ``d1`` edge charged it through the outputs and the step
drifted for nanoseconds. The sign now goes through transmission gates ahead of
a single pair.

Tap-1 overshoot from the DAC legs
---------------------------------

At each ``d1`` edge the pair's tail dipped, and recharging the leg and bias
nodes gave a 6 to 12 % overshoot that recovered slowly (settled 84 to 94 %,
tt). A cascode with a 0.2 pF decoupling capacitor, lvt tap pairs and an RC
filter on the tap bias brought it to 98.6 % at tt and 98.3 % at ss.

Slicer threshold DAC offset at code zero
----------------------------------------

The first DAC put every threshold leg behind one shared node per sign. With
all bits off, that node still hung on ``xn``, and the extra charge sharing
gave 168 mV of offset at tt with no mismatch (bench ``slicer``). Each leg now
has a bit switch on both sides, so a zero code loads ``xp`` and ``xn`` alike.

Floating DAC nodes
------------------

When the clock fell, the clock switches kicked the DAC nodes below ground. The
side with a bit on was pulled back to 0 V and the other side stayed at
-0.17 V, so code +1 read like 50 mV. Both nodes are now tied low while ``ck``
is low.

Kick on nb_dac
--------------

Mirror sources on a clocked foot pulled ``nb_dac`` from 0.85 V to 0.56 V
through the gate capacitance, and the DAC current fell to a tenth. The mirrors
now sit on ``vss``, and the clocked switch is placed on the node side.

Slicer trim not monotonic
-------------------------

The slicer bench left one of 30 mismatch samples at 15.6 mV after trim (tt).
The DAC nodes were cleared to ground while ``ck`` was low, so each active
bit's leg nodes shared their charge with ``xp`` or ``xn`` at the clock edge.
Each active bit then added a fixed 12 to 16 mV, and code 3 trimmed more than
code 4. We now hold ``dacp`` and ``dacn`` at vdd with PMOS holders while
``ck`` is low. The legs keep conducting, so their nodes sit at their working
voltage when ``ck`` rises. A sweep of all trim codes (tt, no mismatch, own
ngspice run) shows every step positive, from 1.9 mV near zero to 11 mV at full
scale, and the worst of 30 samples after trim is 1.9 mV (bench ``slicer``).
The step is not constant, because the holder's drop reaches 0.64 V at code 31.

Slicer decision time after the holder change
--------------------------------------------

With the holders the decision time rose from 191 to 214 ps (bench ``slicer``,
tt), because ``xp`` and ``xn`` no longer dump charge into grounded DAC nodes at
the edge. The DAC clock switches went down to w=2 and the tail up to w=8, and
the output inverters were resized for the heavier SR latch inputs. It is now
167 ps at tt and 232 ps at ss, still above the 200 ps of the loop budget at
ss.

Threshold DAC range and steps
-----------------------------

With the holders, the slicer's threshold grows faster than linearly with a
one-sided DAC current above about 200 uA, and the holder drop adds to this. A
threshold DAC with a 12 uA unit went far beyond 700 mV at code 64 (tt). A unit
of w=0.42 l=0.8 gives 383 mV at code 127 (tt) and 338 mV at ss, short of the
planned 400 mV, with small steps near zero and large ones at the top.
Switching the DAC with a delayed local clock did almost nothing, because the
slicer integrates for only about 20 to 30 ps. This is still open.

SR latch and tap-1 settling
---------------------------

The first NAND SR latch (pfet w=5, nfet stack w=4) gave 136 ps edges on
``d1`` and ``summer_settled`` of 97.08 % at tt (bench ``summer``). The miss
was overshoot rather than slow settling. The outputs moved one after the
other, so the tap-1 pair's gates crossed low, the pair's tail dipped by up to
0.4 V, and refilling it pulled the conducting output past its final value for
about 150 ps.

Faster edges alone made this worse: a latch with a 58 ps delay at tt reached
only 97.7 % at ss. What matters is where the gates cross. The latch now pulls
the rising output up in one stage straight from ``sn`` or ``rn`` (pfet w=16),
and the falling output goes through a NOR and an nfet of w=4 and lags by about
50 ps at ss, so the pair's gates cross near the top. The settled fraction is
98.96 % at tt, 98.74 % at ss and 99.12 % at ff.

The falling-output delay trades against settling at ss (76.5 ps gave 98.5 %,
106 ps gave 99.3 %). The slicer bench reads 92.7 ps at ss, above the 80 ps
budget, and the larger input load adds about 20 ps to the slicer decision at
ss. This is still open.

A first direct-drive version used plain inverters for the pull-downs and drew
3.5 mA with ``sn`` and ``rn`` both low. NOR gates now hold both outputs high
in that case, as a NAND latch does.

Divider clock-to-output delay
-----------------------------

The first ``rx_div2`` had reset NOR gates and a two-inverter buffer behind
each latch, and ``ck400`` came 360 ps after its clock at tt. That put stage
A's capture late in its window. The outputs now come from one inverter on each
storage node, and reset closes both latches. The delay fell to about 260 ps,
and stage A hold went from about 340 ps to 424 ps at tt.

Dividing a quadrature pair
--------------------------

Only true outputs leave a divider, so there is no complementary pair at 400
or 200 MHz. Each latch of ``rx_div2`` now opens only while its own clock is
high and the other is low. Fed a quadrature pair, the cell toggles on the
edges of the leading input. This gives ``ck200`` on the falling edge of
``ck400q`` and ``ck100`` on the falling edge of ``ck200``.

Phase order of the first divider
--------------------------------

With ``q_q`` lagging ``q_i``, a stage A word would have paired each even bit
with the previous odd bit, so the odd half would not have lined up with the
even half. ``q_q`` now leads, and each stage A word is an even pair followed
by its odd pair. The odd half then has no offset after reset.

DFE loop deck locked with even 1 and odd 0
------------------------------------------

The first ``dfe_loop`` run at tt gave no valid figures, because the odd data
latch never left 0. The deck drove the summers with a flat NRZ input, so tap-1
and tap-3 (about 60 mV at the slicer) took away post-cursors that were not
there and outweighed the 42 mV cursor. We now feed a small channel (h0, h1
and h3 matched to the tap codes) with a larger cursor during the lead-in, and
the loop follows the pattern at tt, ss and ff.

Stale values from failed measures
---------------------------------

A failed measure keeps its old value in ngspice, and the first ``dfe_loop``
run printed 100 % from such values. Each measure now starts from a value it
can't return, the deck counts the ones left there, and it then prints no row
figures.

Slow tap-3 flip-flop
--------------------

``rx_dff`` took 210 ps at tt and up to 360 ps at ss from clock to q into
15 fF, because the minimum-size slave gate and output inverters drove the
tap-3 switches. We doubled the slave path and widened the outputs, which gives
180 ps at tt and 240 to 290 ps at ss. The hold requirement stays at 0 ps or
less.

Tap-3 share at the sampling edge
--------------------------------

In ``dfe_loop`` the tap-3 share overshoots its settled level at the sampling
edge by 1.5 mV at tt and ff and 12.8 mV at ss, which puts
``tap3_settled_pct`` at 96.3 % (tt), 70.6 % (ss) and 96.0 % (ff) against 98 %.
Part of it may be a cross-term of how the deck separates the taps, because
tap-1 and tap-3 step in opposite directions in the same window. This is still
open.

Channel ladder with the delay held out
--------------------------------------

A ladder that kept the full R and G but only a short part of the delay acted
like an RC line, because R was no longer small against omega L, and its pulse
peak came out up to 27 % off the exact 1.7 m line. We now keep the ladder
balanced (R/L = G/C at every frequency). One R-L network holds
z0 (gamma - j omega tau) of the exact line and its dual sits in shunt, so every
section is matched to 50 ohm and the T line carries the bulk delay.

Constant loss tangent
---------------------

A G that rises exactly with f has no causal partner, and the R-L fit missed
the board hop by 7.5 %. The exact line now uses a wideband Debye dielectric,
with the bulk delay taken at 10 GHz, and the fit error is under 4 % on both
channels.

Section count
-------------

With 8 sections the cable lost 1.35 dB more than the exact line, which fell to
0.24 dB at 16 sections and 0.003 dB at 32. A fit corrected for the
per-section error made things worse. We use 300 ps of ladder delay in 12
sections, and the cable stays 0.35 dB lossier than the uncoupled line, about
0.2 dB of it from the coupling.

Measurement library
-------------------

The first PRBS check built its reference sequence from the same recurrence as
the generator, so a wrong convention would have agreed with itself. We now
compare PRBS7 from all ones with the published 127-bit period, and check every
order against b[n] = b[n-order] xor b[n-tap] over 4000 bits.

A transient bench reports the current of a supply source as negative when the
source delivers power. Passed straight to the energy routine, that gives a
negative pJ/bit, which passes any upper limit. ``energy_pj_per_bit`` now
refuses a negative current, and the lane passes the current drawn.

At its default eight digits, ``wrdata`` can print two time points that are
less than 1 fs apart (late in a 220 ns lane run) as the same time. The reader
refuses a time that does not increase, so lane decks set ``numdgt=12`` before
``wrdata``.

Lane bring-up on behavioural stand-ins
--------------------------------------

The first lane run on behavioural stand-ins found no stage B capture, because
``ck100`` sat at vdd/2 for the whole run. The master and slave enables of the
stand-in latches overlapped around vdd/2, so the operating point balanced each
toggle loop at mid-rail. We made the enables non-overlapping and added
100 Mohm leaks on the held nodes. The lane then closed at tt on stand-ins with
280 bits, no errors and a 120.6 mV summer eye. The blocks were then swapped in
for transistors, and with every block on transistors the lane gave 280 bits
and no errors at tt, ss and ff (bench ``lane``, schematic).

Block-run time
--------------

The block run took 62 s for 10 ns with the transistor front end, against 14 s
for the same span of the lane deck, because the four summers that measure the
tap steps were in the pulse transient. They now sit in a deck of their own
that solves only the operating point, and the pulse run was cut from 64 to
40 UI.

Tap-2 range against the cable
-----------------------------

At the lowest CTLE code the front end has a gain of about 1.7 to the summer
output (h0 is 274 mV at tt), so h2 at the summer output is 85 to 87 mV against
the tap-2 full scale of about 80 mV, and the tap-2 code clips at 15. The eye
stays open (212 mV at tt), but the tap ranges must be set from the measured
front-end gain. This is still open.

Lane time step
--------------

With a 10 ps step limit the lane cost 4.2 CPU s a bit at tt (about 30 minutes
of wall time for 360 UI on a loaded machine), which alone would use the whole
CI budget. A 30 ns span with a 25 ps limit ran 1.6 times faster, and the
summer output at the ``ck_e`` edges moved by at most 5.5 mV. With a 20 ps
limit the whole lane at tt gave 280 bits, no errors, a 213.0 mV eye and
8.82 pJ/bit, against 211.7 mV and 8.70 pJ/bit with 10 ps, at 2.7 CPU s a bit
(bench ``lane``, schematic). The lane uses 20 ps.

Bessel figure against the published 6.3 dB
-------------------------------------------

The dft bench gives 6.21 dB of loss at Nyquist over half-Nyquist after
post-cursor removal on the 25th-order Bessel channel, against the 6.3 dB of
"PAM-4 versus NRZ Signaling: Basic Theory" (section "Impact of DFE on Channel
Response"). Nothing was tuned towards the published figure. That reference
gives neither its sampling phase nor its bit edges, and the figure moves about
0.5 dB for each 1/16 UI of phase (5.72 dB early, 6.74 dB late), so the gap is
about 1/100 UI. We sample at the pulse's peak on a 1/64 UI grid.

Sampled Bessel slope is 25 dB, not 28 dB
----------------------------------------

The sampled response before removal shows 24.99 dB between Nyquist and
half-Nyquist, not the channel's 28 dB. The one-UI bit adds 3.01 dB of sinc
slope, and at Nyquist an equal image folds onto a nearly symmetric pulse
sampled at its centre, which takes off 6.02 dB. A unit test holds the code to
28 + 3.01 - 6.02 dB within 0.05 dB.

Periodic record and the cable's tail
------------------------------------

With a 128 UI record the cable's skin-effect tail wrapped round onto the
precursors and moved the first one from 0.0365 to 0.0385 of the cursor. The
record is now 1024 UI, where no figure moves by 0.001 dB against 4096 UI.

Tap ranges against the cable
----------------------------

At CTLE code 0 the first lane's cursors at the summer output reached h1 150,
h2 86 and h3 48 mV, against full scales of 143, 71 and 46 mV at ff. Growing
the taps alone to 1.25 times those cursors took the summer to 2.3 mA and its
output 0.53 V below vdd at ss, which left the slicers a low input common mode.
We shortened the load from l=6 to l=5, which takes the summer's gain from
about 4 dB to 2.7 dB at tt and scales every cursor at its output by 0.86, and
grew the tap units by 1.44 (tap 1), 1.68 (tap 2) and 1.52 (tap 3). The full
scales are now 201, 121 and 66 mV at tt and 171, 101 and 57 mV at ff, at least
1.32 times the scaled cursors (bench summer, schematic). A summer draws
2.40 mA at tt with every tap at full scale.

Summer common mode in cal with the larger taps
----------------------------------------------

With the larger taps, cm_shift_mv read 17.9 mV at ss against 20 mV. In cal the
whole 1.1 mA went through the standard-Vt dump pair, which left dump at
0.33 V, and the DAC legs below it dropped out of saturation and lost current.
The dump pair is now lvt (w=10) and the tap-2 and tap-3 cascodes are wider,
which brings the shift to 0.4 mV at ss.

Tap-1 settling and the tail node
--------------------------------

A tap-1 pair of w=7 read summer_settled 97.7 % at ss, and a w=12 cascode
98.2 %, because the larger tail node dipped further at each d1 edge. The pair
is w=5.5 and the cascode w=8, which gives 98.7, 98.8 and 98.4 % at tt, ss and
ff. At ss the w=8 cascode runs near triode with every tap at full scale and
costs 7 % of the tap-1 range there (209 mV).

Slicer decision time at ss
--------------------------

With the summer's real output common mode at ss (0.47 V below vdd instead of
the bench's 0.4 V), the slicer took 241 ps at 20 mV and the SR latch 84 ps,
against 200 and 80 ps. Regeneration-side changes alone (wider tail, latch and
buffers, smaller precharge devices) reached 222 to 231 ps. The input pair is
now w=6 l=0.18 with a w=14 tail, w=4 latch nfets and wider buffers, and the SR
latch pull-downs are w=5. This gives 196.6 and 77.9 ps at ss. The shorter pair
has more gm, so each DAC unit moves the trip point less: the threshold DAC fell
from 338 to 226 mV at ss and the trim range to 37 mV at ff. The threshold and
trim units were doubled, or nearly, and the upper bits' switches widened,
because at narrow widths the top legs left saturation and a larger unit gave
little more range.

Slicer bench common mode
------------------------

The slicer bench drove the slicer at vdd - 0.4 V at every corner. The summer
sits 0.37 (ff) to 0.47 V (ss) below vdd, so the bench was fast at ss and slow
at ff, and its trim range too large at ff. The common mode now comes from a
replica of one summer load carrying the summer's current from the same
mirrors, which matches the summer bench within 1 mV at ff.

Tap-3 settling (dfe_tap3_settled 96.6, 70.8, 94.5 %)
-----------------------------------------------------

The old figure mixed a deck fault and a circuit fault. The deck took the tap-3
share as the loop summer less a copy with tap 3 at code 0 on the same input.
That copy's output sat near zero whenever d(n) and d(n-3) differed, so its
slicers decided late or the other way and kicked back unlike the loop's. With
the copy's slicers moved to ck_e and given SR latches, the error of the share
at ss fell from 16.6 to 6.4 mV. The deck now takes half the difference of two
copies with tap 3 at +6 and -6, fed 50 mV more cursor so both decide d(n)
early and alike, and driven from buffered copies of the loop's decision nets
so that the loop's nets carry the lane's load only. On that deck the old
rx_dff still reads 84.2 % at ss: it switched q3o only about 250 ps before the
even sample, with slow edges, and its qb lags q by a gate, so the two cross
low whenever q falls and the tap-3 pair's tail dips. rx_dff now has a larger
local clock buffer and slave gate, and strong pull-ups on both outputs so each
rising output leads and the outputs cross high. dfe_tap3_settled reads 99.8,
99.0 and 99.2 % at tt, ss and ff (bench dfe_loop, schematic).

rx_dff hold at 300 mV overdrive (R8)
------------------------------------

The new deck dff_hold drives the odd data slicer at 300 mV and clocks copies of
rx_dff 20 ps apart on ideal clocks. At ff the flip-flop still takes the old
decision with the clock 93 ps later than ck_o (dff_hold_margin_ps), and the
decision changes 92 ps after ck_o.

Mismatch of devices written with m alone
----------------------------------------

The kit scales mismatch by 1/sqrt(l w mult). Devices written with ``m=N`` but
no ``mult`` drew the mismatch of a single finger, and the first offset chain
run read up to 52.9 mV. Every ``m=N`` in ``rx_ctle``, ``rx_summer`` and
``rx_bias`` now carries ``mult=N`` as well, which leaves the nominal circuit
unchanged.

Offset calibration does not see the CTLE pair
---------------------------------------------

The offset chain deck (R4) trims each slicer with cal asserted and reads the
offset at the summer input with cal released. Over 10 samples at tt the
residual ran from 0.1 to 17.5 mV, so one sample misses 12 mV. In cal the CTLE
tail moves to the matched cal pair, so the input pair's and its tail's offsets
are never seen by the trim. Shorting the CTLE inputs in cal, with the input
pair kept on, is the likely fix and has not been tried.

Trim sign against the logic
---------------------------

The block runs found that a positive trim code (sign bit 0) lowered the trip
point at every corner, while the offset calibration steps the trim up when a
slicer gives too many ones. The sign-0 legs drew from ``dacp``, which the clock
switch ties to the inp side, so they acted like a larger inp. Calibration on
the model saturated the trim at once. The sign switches now steer sign 0 to
``dacn``, so a positive code raises the trip point.

Pulse record of the block runs
------------------------------

The first block runs kept 25 ns of each response, and the cable's pulse still
held 1.57 mV (0.69 % of its peak) at the end. The model takes a response as
zero outside its record, so a cut tail flatters the eye, and it now refuses a
victim pulse that lies above 0.5 % of its peak at either end. The block runs
keep 60 ns on a 10 ps grid, from an ac run with a 10 MHz step.

Block-run pulses from small-signal runs
---------------------------------------

Eight CTLE codes as eight transient instances cost minutes, and ngspice's
expansion time grows with the square of the device count for the kit's models
(4 slicers took 5 s, 16 took 76 s). Each channel therefore gets one deck with
one front end: an ac run of all eight codes and transient windows of 5 ns at
codes 0, 2, 5 and 7, whose difference from the small-signal pulse is applied
as a large-signal correction (interpolated for the other codes). On the board
hop in short mode the transient peak is about 30 % below the small-signal one
(362 against 506 mV at tt), which these corrections carry. Against the lane's
own pulse run at tt the result agrees within 1 to 2 mV away from the clock
edges.

Model details
-------------

An error slicer inside the 20 mV latch band is resolved at random in the
model, because forcing it wrong pushed dLev away from the level that it tracks.
The band does not apply in cal, where the trim loop would otherwise wander
inside it. A link that ends in FAIL reports a margin of 0, because the bathtub
of its last codes could have passed the row. The statistical eye leaves out
DFE error propagation: with tap 1 at 80 mV against an h0 of 120 mV, a
bit-by-bit count gave 3.7 times the estimated rate at a high noise level.

Margin scan by successive approximation
---------------------------------------

A linear scan down from +dLev cost about 3 words a code, because a new
threshold takes that long to show in the words, so a closed board-hop eye
needed about 280 words an eye and broke the 512-word limit. ``rx_margin`` now
finds each inner edge with 7 probes of at most 20 words, 280 words in all.

Logic timing at 100 MHz
-----------------------

A first estimate at ss_100C_1v60 (Yosys and OpenROAD's repair_design, no
placement) gave -13.8 ns. The long paths were the time-out compare feeding the
reject logic and the LMS, calibration, PRBS and margin adders each in series
with a second adder. The time-out compare is now made a cycle ahead, each adder
stage is split over two cycles, and the start pulses to the other modules are
registered. The same estimate then gave +1.4 ns.

Icarus and the state decodes
----------------------------

In Icarus 13 an enum compared with a package constant inside a port connection
turned the same compare in a continuous assignment into X, which showed as
``cal`` = X in the reset test. ``rx_seq`` now exports its state decodes as
plain signals.

Lane runs on KLU, in two halves
-------------------------------

The lane at ff took 40 minutes of wall time in CI against its 45-minute limit.
KLU gives the same waveform as SPARSE to the last digit of the eye (tt, 120 UI
and 360 UI) in about half the CPU. A 40 ps step limit moved the eye by 2.8 %
and a looser reltol with it was slower at ff, so the step stays at 20 ps. The
280 compared bits are now split over two runs of 222 UI side by side, whose
victims start 64 bits apart in PRBS7, so each run carries its own lead-in and
settling and the wall time is about two thirds of one long run.

Threshold DAC could not reach the data level
--------------------------------------------

On the model every CTLE code was rejected with dLev at full scale on both
links. The current DAC into the StrongARM's integrating nodes compressed as
the input pair steered, so it reached only 167 mV at tt and 127 mV at ff, with
steps of about 0.3 mV near zero, while the data level at the summer output is
about 200 mV on the cable and 360 mV on the board hop. The threshold is now
set by a second input pair, a copy of the first on the same tail, whose gates
sit on a voltage DAC of two res_high_po loads steered by binary current legs.
Both pairs see the same source and common mode and compress alike, so the
threshold is linear to full scale: 375, 429 and 339 mV at tt, ss and ff in
steps of 2.7 to 3.4 mV (bench slicer). The second pair also made the decision
at ss faster (181 against 199 ps). The DAC costs 174 uA a slicer.

Slicer bench read the trim range negative
-----------------------------------------

After the trim sign was turned round, the slicer bench's search still assumed
the old sign and printed a trim range of -120 mV. The bench's search centres,
refinement and range now follow the new sign.

DAC gate capacitance and the model's threshold table
----------------------------------------------------

The block runs allow one clock to settle after a threshold code change. With
130 fF on each DAC gate node the model's table read 458 mV at code 127 (tt)
against the bench's 413 mV, and with 0.5 pF the search at ss ran off its
window. With 35 fF (about 0.1 ns) the bench and the block runs agree at ff
(339 mV both). At tt and ss they still differ by up to 17 % (375 against 412,
429 against 501 mV), because the slicer's input is driven differently in the
two decks.

Cable eye at 1e-12 closed at the lowest CTLE code
-------------------------------------------------

Both links train to LOCK at every corner, and the cable locks at CTLE code 0
with a margin of 8 to 16 codes over the floor, but its statistical eye at
1e-12 is closed there, so hmargin_cable reads 0. The cable's pulse at code 0
keeps a long tail beyond tap 3: its cursors from h4 on add up to 205 mV
against an h0 of 227 mV at tt (187 against 199 mV at ff). The margin scan sees
only a few thousand samples, in which that tail sums to far less than its
worst case, so it reads an inner edge of about 90 mV and the sequencer keeps
code 0. At codes 5 to 7 the tail is less than half as large and the model's
eye opens (0.36 UI at code 7, ff). No floor value separates the codes, since
the scan's inner edges at codes 0 and 7 differ by only a few codes. A
low-frequency shelf in the CTLE at its lowest code (a zero at 30 to 60 MHz
with 2 to 4 dB) took the code-0 half eye to 120 to 160 mV in a filter check on
the tt pulse. It adds to that code's peaking at 800 MHz over DC, now -0.3 dB at
ss against at most 2 dB, and has not been tried in transistors.

Slicer offset after trim with the threshold pair
------------------------------------------------

With the threshold pair in the slicer, the bench's 30 mismatch samples at tt
left sample 23 at 13.7 mV after trim (raw offset -39.4 mV, trim code 12,
7.0 mV steps there) and sample 21 at 11.6 mV, against 12 mV; the row read
1.88 mV before. The second pair adds its own mismatch, and the raw offsets
reach 39 mV against about 20 mV before. A residual above half a step also
means that the search or the trim's steps at mid codes are not what the bench
assumes. The cause is not traced yet, and the row stands in
``signoff/pending``.

Stale fault patch
-----------------

The tap-1 leg fault was written before ``mult=N`` joined ``m=N`` in the
summer, so in the first full run its patch no longer applied and signoff
counted the fault as an error. The patch is now made against the present
summer, and on a copy it takes ``tap1_bits`` from 5 to 0 (bench summer, tt).

Dummies that LVS kept
---------------------

The first drawing closed the input pair and the DAC diffusions with dummy
fingers whose gates went to ``vss`` while their sources and drains sat on the
tail or a leg node. LVS drops only a device that is shorted on every terminal,
so it counted four extra transistors. Each dummy's gate now joins its own
diffusion (the tail, or the leg node at the end of a DAC), which holds it off
just the same.

Capacitor stacks that touched
-----------------------------

The ``dump_gate`` and ``cas`` capacitors reach their nets through a via stack
down to the net's lowest track, and both nets have that track in the same
channel. With both stacks at one x, the two ``met3`` risers overlapped and
shorted the nets, which LVS reported as a missing capacitor. Each capacitor now
has its own stack column.

Summer outputs on the first drawing
-----------------------------------

The first drawing gave every net a track in each channel it touched, sorted by
name, and took every net between channels on a ``met3`` column at the right
edge. The extraction gave ``outp`` and ``outn`` 57 fF of wiring each, 18.7 fF
of it between the two, and 92 fF on each tap-1 pair gate. The columns now stand
near their pins, nets whose spans don't overlap share a track, and the critical
nets get their own tracks beside their row with wider spacing. The outputs now
carry about 25 to 28 fF each and the tap gates about 8 to 10 fF (extracted,
``signoff extract signoff/summer.toml``).

Tap steps slowed by the drawn gate wiring
-----------------------------------------

On the schematic the tap-1 step of the summer bench is 98.8 % settled 210 ps
after the latch edge at tt. The first extraction of the drawn summer gave
87 %, with the output 13 % past its final value at the sample and a slow tail
behind it. Taking the wiring capacitance off chosen nets in a copy of the
extracted netlist (summer bench, tt) put the cause on the tap-1 pair gates:
without their wiring the step settles to 98.3 %, without the outputs' wiring it
stays at 87.5 %. The sign gates drive those gates through about 3 to 5 kohm,
and the drawn gate net carries wiring of the same size as the pair's own gate.

Attempts, each on the extracted summer at tt (summer bench) unless stated:

1. Metal 3 columns beside the pins instead of at the block's edge, and shared
   tracks: 14.5 fF on the tap-1 gate, 91.3 %.
2. The n half of each sign gate in the core row beside its pair and the p half
   in the row below at the same place, both wired on their gate side: 8 to
   9 fF, 93.6 %.
3. Tap-1 sign gate doubled (n 2 um, p 4 um): 97.0 %, and tripled: 97.5 %. In
   the loop bench at tt the tap-1 step then settles to 98.1 % and the tap-3
   step to 96.9 %.
4. The p half of each sign gate in an n-well pocket inside the core row, so
   that each pair gate stays in one channel: the core row grew, the outputs
   rose to 34 fF and the gates kept 9 to 10 fF, so it was dropped.

Doubling the tap-2 and tap-3 sign gates as well cost the tap-1 loop at ss
(97.6 % against 98.6 % with them at 1 and 2 um), because the latch that
drives tap 1 of one summer drives tap 2 of the other. The release keeps the
tap-1 sign gate doubled and the others as they were. In the CI run on a clean
clone the summer bench's tap-1 step is 96.4, 97.6 and 96.8 % settled at tt, ss
and ff, and the loop bench gives 98.5, 98.6 and 98.1 % for tap 1 and 98.2,
82.1 and 99.3 % for tap 3 (extracted summer, the other blocks schematic). The summer bench's
``summer_settled`` and the loop bench's tap-3 row stay missed on the extracted
summer and stand in ``signoff/pending`` with their figures. The next step is a
circuit change rather than a drawing one, for example a sign applied at the
latch outputs so that the pair gates need no switch.

Trip point of a slicer held far off
-----------------------------------

With the trim-sign fault planted and the summer extracted, the model bench
stopped at tt instead of failing its margin row. The block run of the data
slicer at trim -31 saw it decide 0 at 73.4 mV and 1 at 72.7 mV, because each
decision starts from the state the previous one left, and ``trip_point()``
threw on any such overlap. Signoff counts a stopped bench as no catch. An
overlap of up to 2 mV now gives the middle of the two inputs, and a wider one
still throws. No run of the unfaulted circuits had met an overlap, so their
figures are unchanged. In a faults-only signoff run after the change, the
planted fault took ``hmargin_board_short`` to 0 UI at tt and ss.
