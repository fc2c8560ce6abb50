Clocking and deserialiser
=========================

The clock path turns the bench's 800 MHz pair into the complementary CMOS clocks
``ck_e`` and ``ck_o`` and divides them down to 400, 200 and 100 MHz. The four
slicer streams pass through two transistor 1:2 stages (stage A at 400 MHz and
stage B at 200 MHz), and the logic takes the 16 stage B outputs on both edges of
``ck100``. Every cell is static CMOS, so it works down to DC and has no bias.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Design
   * - ``rx_clkbuf``
     - Two inverters a side. Weak cross-coupled inverters between the two
       middle nodes pull the ``ck_e`` and ``ck_o`` crossings together, so the
       skew between the two phases stays small when ``ckp`` and ``ckn`` are
       not exactly complementary.
   * - ``rx_div2``
     - Two transmission-gate latches in a ring with one inversion, with a
       NOR in each latch for the reset. ``q_i`` comes from the latch that
       opens on ``ck`` and ``q_q`` from the one that opens on ``ckb``. ``q_q``
       leads ``q_i`` by a quarter of the output period.
   * - ``rx_des2``
     - A positive-edge flip-flop takes the bit on the rising edge (``q1``). A
       negative-edge flip-flop followed by a latch open while ``ck`` is high
       takes the bit on the falling edge and moves it to the rising edge
       (``q0``). Both outputs change just after the rising edge of ``ck``.
   * - ``rx_dff``
     - Master-slave transmission-gate flip-flop with ``q`` and ``qb``. The
       slave side is sized for clock-to-q (180 ps at tt, 240 to 290 ps at
       ss into 15 fF), because the tap-3 step must settle before the other
       phase samples. Its hold requirement is 0 ps or less at every corner.

Each latch of ``rx_div2`` opens only while its own clock is high and the other
clock is low (a NAND of ``ck`` and the inverse of ``ckb``, and the mirror of
that). With ``ck_e`` and ``ck_o`` this is the usual two-phase divider. The
point of the gating is that the cell also divides a quadrature pair, which is
what the lane has at 400 and 200 MHz. For example, with ``ck = ck400q`` and
``ckb = ck400i``, and ``ck400q`` leading, the ``q_q`` latch opens when
``ck400i`` is high and ``ck400q`` has just gone low, so ``q_q`` toggles on the
falling edge of ``ck400q``. In general a divider on a quadrature pair toggles
on the edges of the leading input. Reset also closes both latches, so the
outputs stay low while the clocks run.

Wiring in the lane
------------------

.. list-table::
   :header-rows: 1

   * - Instance
     - ``ck``
     - ``ckb``
     - ``q_i``
     - ``q_q``
     - Outputs move on
   * - ``xdiv1``
     - ``ck_e``
     - ``ck_o``
     - ``ck400i``
     - ``ck400q``
     - rising ``ck_e`` (``ck400i``), rising ``ck_o`` (``ck400q``)
   * - ``xdiv2``
     - ``ck400q``
     - ``ck400i``
     - ``ck200i``
     - ``ck200``
     - rising ``ck400q`` (``ck200i``), falling ``ck400q`` (``ck200``)
   * - ``xdiv3``
     - ``ck200i``
     - ``ck200``
     - ``ck100``
     - ``ck100q``
     - falling ``ck200`` (``ck100``), rising ``ck200`` (``ck100q``)

The even streams change after ``ck_e`` and are captured on both edges of
``ck400q``, which come with ``ck_o`` in the middle of their windows. The odd
streams are captured on ``ck400i`` in the same way. A stage A cell launches its
pair on the rising edge of its clock. All eight stage B cells run on ``ck200``,
whose edges come with the falling edge of ``ck400q``. That is the middle of the
even pairs' 2.5 ns window and 625 ps after the odd pairs were launched on the
rising edge of ``ck400i``. Stage B launches on the rising edge of ``ck200``, and
``ck100`` moves on its falling edge, in the middle of the 5 ns window. ``ck100q``
and ``ck200i`` only clock the next divider.

Bit order
---------

Take the serial bits as d(0), d(1), ... with d(0) the first even bit of a stage
B word. At every crossing of ``ck100`` through vdd/2, rising and falling alike,
the 16 outputs hold the following eight bits of data and the matching eight
error decisions.

.. list-table::
   :header-rows: 1

   * - Output
     - Serial bit
     - Output
     - Serial bit
   * - ``bde_0``
     - d(0)
     - ``bdo_0``
     - d(1)
   * - ``bde_1``
     - d(2)
     - ``bdo_1``
     - d(3)
   * - ``bde_2``
     - d(4)
     - ``bdo_2``
     - d(5)
   * - ``bde_3``
     - d(6)
     - ``bdo_3``
     - d(7)

``bee_k`` and ``beo_k`` are the error decisions taken with ``bde_k`` and
``bdo_k``. The eight bits at one crossing of ``ck100`` come before those at the
next crossing, so the serial stream reads ``bde_0``, ``bdo_0``, ``bde_1``, ...
``bdo_3`` at each crossing in turn. A 16-bit word is two successive crossings,
and which crossing starts a word is left to the gearbox's bit slip.

The odd half has no offset against the even half, after any reset. Both stage A
pairs are launched within one ``ck400`` period in the order even then odd
(``ck400q`` leads ``ck400i``), and both are captured by the same ``ck200`` edge.
The order is fixed by the wiring, not by the state that reset leaves, and the
relative offset is therefore zero words. Reset only decides which bit starts a
stage B word.

Reset
-----

``rst`` high holds ``q_i`` and ``q_q`` of all three dividers low. After release
the first ``ck_o`` high phase sets ``ck400q``, the next ``ck_e`` phase sets
``ck400i``, and the lower dividers follow in turn. The dividers are released
together but see no clock edge until the divider above them moves.

Results
-------

All figures come from the schematic. The stage A deck (``stage_a``) drives the
real slicers and SR latches at 20 mV and 300 mV overdrive with the pattern 1100,
so every stream changes on each of its bits.

.. list-table::
   :header-rows: 1

   * - Figure (stage_a, tt)
     - 20 mV
     - 300 mV
   * - setup, even data and error
     - 599, 659 ps
     - 630, 690 ps
   * - hold, even data and error
     - 587, 541 ps
     - 557, 510 ps
   * - setup, odd data and error
     - 589, 649 ps
     - 619, 679 ps
   * - hold, odd data and error
     - 597, 565 ps
     - 568, 535 ps
   * - least margin (``min_margin_ps``)
     - 510 ps
     -

The least margin at the other corners is set by the error streams' hold side
at 300 mV overdrive, where the slicer is fastest.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``min_margin_ps`` (stage_a)
   * - tt
     - 510 ps
   * - ss
     - 481 ps
   * - ff
     - 534 ps

A chain testbench outside sign-off (clock buffer, the three dividers, stage A
and stage B on a PRBS7 source whose streams change 84 ps after ``ck_e`` and
``ck_o``) recovered 104 of 104 bits in the order of the table above at tt and
ss. It gave the following least margins.

.. list-table::
   :header-rows: 1

   * - Capture
     - tt setup / hold
     - ss setup / hold
   * - stage A on ``ck400``
     - 766 / 424 ps
     - 876 / 297 ps
   * - stage B on ``ck200``
     - 734 / 1068 ps
     - 745 / 1040 ps
   * - logic on ``ck100``
     - 2471 / 2454 ps
     - 2433 / 2461 ps

The hold side of stage A is the short one, because the divider and the input
clock inverters of ``rx_des2`` move the capture edge later than the middle of
the window. A real slicer is slower than the 84 ps of that source, which adds
to the hold margin, as the stage A deck shows. The same testbench drew 0.86 mA
at tt for the clock buffer, both tap-3 flip-flops, three dividers and twelve
``rx_des2`` with estimated slicer clock loads.
