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
