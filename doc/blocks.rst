Block interfaces
================

Every block is one subcircuit in ``circuits/``, named as its file, built from
SKY130 devices of the combined ngspice library (``sky130_fd_pr__nfet_01v8``,
``pfet_01v8``, their ``_lvt`` variants, ``pfet_01v8_hvt``, ``res_high_po`` and
``cap_mim_m3_1``) with junction areas (``ad as pd ps``) on every transistor.
The kit library sets ``scale=1u``, so ``w``, ``l``, ``ad`` and ``pd`` are
written in um and um².
For one finger of width W we use ``ad=as=0.29*W`` and ``pd=ps=2*(W+0.29)``.
A device with ``m=N`` also carries ``mult=N``, because the kit scales its
mismatch by 1/sqrt(l w mult) and would otherwise draw one finger's mismatch
for all N.

Supplies are ``vdd`` (1.71 to 1.89 V) and ``vss`` (0 V). Bus ports are
written out most significant bit first with an underscore, so ``boost[2:0]``
is ``boost_2 boost_1 boost_0``. Every code and control port is a CMOS level.

Signal levels
-------------

.. list-table::
   :header-rows: 1

   * - Net
     - Level
   * - pads, CTLE input
     - common mode set by ``rx_term`` at VCM, about 1.2 V
   * - CTLE output, summer input
     - common mode 1.425 V at tt, 1.278 V at ss and 1.570 V at ff, inside the summer's own input window at each corner (design notes, "CTLE output common mode over corners")
   * - summer output, slicer input
     - common mode 0.37 V (ff) to 0.47 V (ss) below vdd
   * - slicer ``sn``, ``rn``
     - both high while ``ck`` is low; on the rising edge of ``ck`` the
       slicer pulls ``sn`` low for a 1 (``inp`` above ``inn``) and ``rn``
       low for a 0
   * - SR latch ``q``, ``qb``
     - CMOS, ``q`` is the decision, held through the slicer's reset phase
   * - clocks ``ck_e``, ``ck_o``, divider and deserialiser outputs
     - CMOS

Bias
----

The bench sinks 100 uA out of ``iref`` into ``rx_bias``. Each of
``nb_ctle`` and ``nb_sum`` is the gate voltage at which an ``nfet_01v8`` of
w=2 l=0.5 (one finger) in saturation carries 25 uA at the typical corner, and
``nb_dac`` is set the same way at about 24 uA. Five eighths of the ``nb_dac``
current come from the mirror and the rest from a replica of the slicer input
pair, so it is 0.80 of the plain mirror's at ss and 1.22 at ff. The slicer's
trim step is uneven, weakest near zero and largest near full scale (see
"Slicer timing"). The summer's tap DACs share ``nb_dac`` and follow it. A
block sets its currents by mirroring with l=0.5 and a width in proportion.
The slicer's threshold DAC is the exception: its half leg of about 0.68 uA
uses w=0.42 l=6, because a unit of that current at l=0.5 would be below the
kit's minimum width.

Codes and signs
---------------

Codes are sign and magnitude with the sign bit on top.

.. list-table::
   :header-rows: 1

   * - Code
     - Meaning
   * - ``boost[2:0]``
     - 0 is the lowest boost (highest DC gain), 7 the top code
   * - ``tap1[5:0]``, ``tap2[4:0]``, ``tap3[4:0]``
     - with sign 0, a decision of 1 on the tap's ``dNp``/``dNn`` pair
       lowers ``outp - outn`` by the magnitude times the tap step and a 0
       raises it, so sign 0 cancels a positive post-cursor
   * - ``trim[5:0]``
     - sign 0 moves the trip point up, as a larger ``inn`` would
   * - ``thr[7:0]``
     - sign 0 with magnitude m moves the decision threshold to
       ``inp - inn = +m`` steps; the data slicers hold it at zero
   * - ``short``
     - high in short-channel mode: CTLE tail halved, taps 2 and 3 off
   * - ``cal``
     - high during offset calibration
   * - ``settle``
     - high while SETTLE runs, which turns on the low-impedance VCM path in
       ``rx_term``

Decision path
-------------

The even summer is sampled on the rising edge of ``ck_e`` and the odd one on
the rising edge of ``ck_o``. For the even summer, ``d1p/d1n`` come from the odd
data SR latch (``q``/``qb``), ``d2p/d2n`` from its own data SR latch, and
``d3p/d3n`` from the ``rx_dff`` that ``ck_o`` loads with the odd data latch.
The odd summer is wired the same way with the phases swapped.

Summer gain and tap ranges
--------------------------

The taps were sized from the cursors of the first lane at CTLE code 0 on the
cable. Each full scale must be at least 1.25 times the largest cursor that the
tap cancels, over every corner. Rather than grow the taps to the cursors of
the old 4 dB summer, we took the summer's gain down by about 1.3 dB with a
shorter load (l=5), which kept its output common mode within 0.47 V of vdd at
ss, and grew the tap units by 1.44 to 1.68 times. The cursors below are the
first lane's, scaled by the change in the summer's gain at each corner. They
are estimates until the lane is run again.

.. list-table::
   :header-rows: 1

   * - Tap
     - Largest cursor (mV)
     - Required (mV)
     - Full scale tt / ss / ff (mV)
     - Full scale over required at ff
   * - 1
     - 129.5 (tt)
     - 161.9
     - 201.2 / 208.7 / 171.1
     - 1.06
   * - 2
     - 74.2 (tt)
     - 92.8
     - 121.0 / 129.9 / 100.5
     - 1.08
   * - 3
     - 41.4 (tt)
     - 51.8
     - 66.3 / 71.4 / 57.3
     - 1.11

The summer's gain is 2.69, 2.19 and 2.87 dB at tt, ss and ff and its pole
8.6, 6.8 and 10.8 GHz (bench ``summer``, schematic). With every tap at full
scale a summer draws 2.40 mA at tt, so the pair draws 4.8 mA against the
5.4 mA of the energy budget. The board hop in short mode uses tap 1 only, and
its h1 at the summer output has not been measured on this summer.

Slicer timing
-------------

The slicer bench drives the slicer from 300 ohm at the summer's output common
mode, taken from a replica of one summer load that carries the summer's
current from the same mirrors, with 100 fF on each input. It clocks the
slicer from an ideal pulse with 60 ps edges through 50 ohm straight to ``ck``,
without ``rx_clkbuf``. At ss with 20 mV of overdrive the slicer decides
in 179.8 ps and the SR latch takes 77.6 ps, against 200 and 80 ps of the tap-1
budget (bench ``slicer`` by ``signoff sim`` at each corner, schematic, slicer
and bench of commit ee2257a). The bench prints both as ``decision_ps``
and ``latch_ps``, with the common mode as ``input_cm_mv``. A second replica
without taps 2 and 3 gives the short-mode common mode (``input_cm_short_mv``,
299 mV below ``vdd`` at tt against 399 mV), where the bench takes the threshold
at codes 0 and +-127 again. The trim is a
current DAC into the StrongARM's integrating nodes with a unit of about 11 uA,
and wider switches on the upper bits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Decision at 20 mV (ps)
     - 135.5
     - 179.8
     - 93.2
   * - SR latch (ps)
     - 59.9
     - 77.6
     - 42.9
   * - Trim range, smaller sign (mV)
     - 170.1
     - 152.6
     - 188.7
   * - Mean trim step (mV)
     - 5.59
     - 4.97
     - 6.15
   * - Threshold at code +127, cable-mode common mode (mV)
     - 486.8
     - 446.7
     - 551.3
   * - Threshold at code +127, short-mode common mode (mV)
     - 478.9
     - 443.1
     - 497.1
   * - Mean threshold step, cable-mode common mode (mV)
     - 3.84
     - 3.53
     - 4.35
   * - Slicer and SR latch supply current (uA)
     - 528
     - 483
     - 606

The trim and threshold rows above hold for the slicer bench's clock and input
load only. With ``rx_clkbuf`` driving ``ck``, as in the lane and in the model's
block runs, the trim at tt reaches about 40 % of the bench's range and its
steps are far from even. The block runs read code +31 at 70.5 mV and code 16 at
only 9.25 mV, and above code 24 each code moves the trip point by 6.66 mV
(``tests/cases/tt.params``, model bench at tt on 051f324). The lane's
threshold step follows the block runs' row under "Threshold DAC" (3.96 mV a
code at tt), not the slicer bench's.

Threshold DAC
-------------

The error slicer must reach above the largest data level that the LMS can
ask for, which is about 230 mV on the cable and 370 mV on the board hop at tt.
A current DAC into the integrating nodes could not do this with even steps:
the trip point grew faster than the current as the input pair steered, so the
first cut reached 335 mV at tt and 255 mV at ff in the slicer bench, with steps
of about 0.3 mV near zero.

We now set the threshold as a voltage. A second pair, a copy of the input pair,
shares the tail and drains into ``xp`` and ``xn``, with its gates on ``vtp``
and ``vtn``. The currents balance where ``inp - inn`` equals ``vtn - vtp``, and
since both pairs see the same source and the same common mode they compress
alike, so the trip point follows the DAC voltage up to full scale. The voltage
comes from two 3.2 kohm loads below a common node ``vtc``. Bit k has two half
legs of 2^k units of 0.66 uA. At a bit of 0 one half leg goes to each load, and
at a bit of 1 both go to the load that the sign selects, so the total load
current is constant (167 uA at tt). Each gate node has only 35 fF of MIM
capacitance against kickback, because a new code must settle within one clock
in the model's block runs (the time constant is about 0.11 ns). The price is
the current of each slicer, also in the data slicers, and the drain capacitance
of the second pair on ``xp`` and ``xn``. The second pair's current discharges
the integrating nodes sooner, so the decision is faster than with the input pair
alone.

The pair keeps its threshold only while ``vtp`` and ``vtn`` sit at the input
common mode. Short mode turns taps 2 and 3 off, and the summer's output common
mode then rises from 0.42 to 0.33 V below ``vdd`` at tt (tap deck of the model
bench). The old ladder, whose top was a fixed resistor, lost 13 % of its full
scale there (368.3 against 319.9 mV in the slicer bench at tt, run by hand on
the slicer of commit e53ede4), so we close a slow loop around the ladder's
common mode. Two 50 kohm resistors from ``inp`` and
``inn`` give the input common mode ``cmi``, and two more from ``vtp`` and
``vtn`` give the ladder's ``cmt``. A five-transistor amplifier compares them and
drives the gate of a wide low-Vt pfet from ``vdd`` to ``vtc``, beside a
2.34 kohm resistor that alone would put ``vtc`` about 0.4 V below ``vdd``. The
amplifier's 100 fF output capacitor is the dominant pole. In operating points
run by hand at the tap deck's common modes of each corner, the ladder's common
mode sits within 3.5 mV of the input's in both modes at tt and ss and in cable
mode at ff. At ff in short mode the ladder's top would have to sit about
10 mV below ``vdd``, the pfet runs out of drive 21 mV below it, and the ladder
ends 37 mV under the input. The slicer bench's replica puts the short-mode
common mode 276 mV below ``vdd`` at ff, higher still, and there the full scale
falls 10 % below the cable mode's. In a clocked transient run by hand, a step of the input common mode from cable to short
mode (96 mV at tt, 80 mV at ss) left the ladder 31 and 18 mV behind after
15 ns, and within 6 mV after 50 ns. The sense resistors load each summer output
by about 0.7 % per slicer and add about 4 fF to it.

For example code +64 moves the second half leg of bit 6 from ``vtn`` to
``vtp``, so ``vtp`` carries 128 units more than ``vtn``. That is
128 x 0.66 uA x 3.2 kohm = 270 mV, so the slicer should trip near
``inp - inn`` = +270 mV. The full scale follows the unit current from
``nb_dac``, which is smallest at ss, while the data level of the board hop is
largest there. The table below gives the threshold at code 127 in the slicer
bench and in the model's block runs, each at the common mode of both modes.

.. list-table::
   :header-rows: 1

   * - Threshold at code +127
     - tt
     - ss
     - ff
   * - Slicer bench, cable-mode common mode (mV)
     - 486.8
     - 446.7
     - 551.3
   * - Slicer bench, short-mode common mode (mV)
     - 478.9
     - 443.1
     - 497.1
   * - Block runs, cable-mode common mode (mV)
     - 503.4
     - 450.7
     - 558.6
   * - Block runs, short-mode common mode (mV)
     - 478.4
     - 462.1
     - 523.2
   * - Largest dLev of training on the board hop (mV)
     - 331.5
     - 375.4
     - 279.2
   * - ``threshold_reach``
     - 1.44
     - 1.23
     - 1.87

The bench figures come from ``signoff sim`` of the slicer bench at each corner
and the block-run figures from the model bench (slicer and bench of commit
ee2257a, model of 2065420, schematic with the summer extracted). The row ``threshold_reach`` must be at least 1.1 at every
corner, so ss sets the ladder's loads. On the block runs' step the margin
floor's 13 codes are about 52 mV at tt (52.5 mV at code 13 in
``tests/cases/tt.params``).

Hold and offset benches
-----------------------

Two short decks cover what the block benches leave out.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - What it does
   * - ``dff_hold``
     - ``dff_hold_margin_ps``
     - The odd data slicer at 300 mV of overdrive, its SR latch and the
       tap-3 flip-flop on ``ck_o``. Copies of ``rx_dff`` on ideal clocks
       20 ps apart find how much later the clock could come before the
       flip-flop takes the new decision. The figure is that delay, a lower
       bound on a 20 ps grid.
   * - ``offset_chain``
     - ``offset_residual_mv``
     - Termination, CTLE, the even summer and its data and error slicers.
       Both slicers are trimmed with ``cal`` asserted at CTLE code 0 and tap
       code 0, as the sequencer does, by a search over the trim code. Then
       ``cal`` is released, the CTLE and the taps take the codes that training
       kept on the cable at tt (``tests/cases/tt_codes.spice``, written by
       ``make cases``), and the trip point of each slicer is found at the
       summer input with the decisions held static. Each is read at one
       decision history and at its complement, and the slicer's offset is
       the mean of the two. The figure is the larger of the two slicers'
       offsets, for one mismatch sample.
