Summer layout
=============

The summer (``rx_summer`` with its tap-1 switches) is the one drawn block of
the receiver. ``layout/rx_summer.py`` draws it from rectangles on the SKY130
layers with ``klayout.db`` and writes ``build/layout/rx_summer.gds``
(``make layout``). The GDS is never committed. ``signoff run
signoff/summer.toml`` checks it with the kit's KLayout deck and Magic's full
rules, extracts it with Magic, matches it with netgen and runs the summer
bench on the extracted netlist at tt, ss and ff. ``signoff/rx.toml`` names the
same GDS as the summer's ``layout``, so every bench of the blocks, the model's
block runs and the transistor lane simulate the extracted summer.

.. image:: plots/summer_layout.png
   :width: 60%

Floorplan
---------

The devices stand in rows. Every row is one kind of transistor inside its own
guard ring (p+ taps to ``vss`` around n-channel rows, n+ taps in the n-well to
``vdd`` around p-channel rows), and every row has a routing channel on each
side. From the bottom up:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - ``sources_1``
     - tap-1 DAC current sources, 31 units of w=1.8 l=0.5 in one diffusion
   * - ``switches_1``
     - tap-1 on and off switches, one diffusion a bit around its leg node
   * - ``inverters_n``, ``inverters_p``
     - code-bit inverters, short-mode inverter and the late-tap switches, the
       cal switch of the cascode gate, the dump-gate reference
   * - ``switches_23``, ``sources_23``
     - the same for taps 2 and 3
   * - ``tail``
     - the 50 tail units of the input pair
   * - ``sign_p``
     - p halves of the three sign gates
   * - ``core``
     - n halves of the sign gates, the three tap pairs, the input pair, the
       dump pair, the tap cascodes and the cal switches
   * - ``loads``
     - the two load resistors and the tap-bias filter resistor

The input pair is one diffusion of 16 fingers of w=2 l=0.25 in the order
AABBBBAA AABBBBAA around shared tail strips, so both halves have the same
centroid and the same neighbours. A dummy finger, its gate tied to the tail,
closes each end. Each tap pair is split into two fingers a side in the order
ABBA around its own tail strip, so ``outp`` and ``outn`` get the same
diffusion and one stub each in the same places. The load resistors stand side
by side, the same way round, with their ``vdd`` heads on one track.

The sign gates sit where their outputs are needed. The n half of each sign gate
is an island in the core row next to its pair, and the p half stands in the row
below at exactly the same x. Both face the channel between the two rows, and
their output strips are wide (0.8 um) so that the output stubs pass between
the gate contacts into that channel. The pair's gate contacts face the same
channel, so each pair gate is wired across one channel and nothing else.

The DAC sources of each tap are one diffusion from the top bit down, with a
dummy at each end. Taps 2 and 3 share a row. The switches of each bit are one
diffusion around the bit's leg node, with the on fingers towards the summing
node and the off fingers towards the dump node.

Wiring
------

Inside the rows, source and drain strips carry ``li`` and a ``met1`` stub to the
channel on their side, and gates join in poly bars with one contact each. Where
two neighbouring bars would come closer than the poly spacing, the second bar
is raised by 0.54 um. In the channels every net runs on ``met2``
tracks, and nets whose spans don't overlap share a track. The nets that set
the summer's pole and the tap loops (``outp``, ``outn``, the tap gates, ``d1p``
and ``d1n``, ``inp`` and ``inn``) take the tracks next to their row, with wider
spacing, and share them only with one another. A net that leaves its channel climbs a ``met3`` column placed
near its pins, and those columns keep a free column either side of a critical
net. ``vss`` and ``vdd`` run on wide columns on the left and right edges.

The three MIM capacitors (``nb_tap``, ``dump_gate`` and ``cas`` to ``vss``) stand
in a column on the left. Their top plates reach their nets through ``met4``
straps and a via stack that lands on the net's lowest track, and their bottom
plates strap to the ``vss`` column. Every port is labelled on the top of its
``met3`` column in the top cell.

Results
-------

The figures below come from Magic's extraction of the drawn summer
(capacitance only), as ``signoff extract signoff/summer.toml`` and the pex
check of ``signoff run signoff/summer.toml`` write it. The summer's electrical
rows on the extracted netlist are in the README's results table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 85.8 um by 154.3 um (13,243 um²)
   * - Devices matched by LVS
     - 126, with 32 ports
   * - Wiring capacitance, all nets
     - 1,029 fF
   * - ``outp``, ``outn``
     - 28.4 fF, 25.2 fF
   * - tap-1 pair gates (``tap1_gp``, ``tap1_gn``)
     - 9.3 fF, 10.3 fF
   * - tap-2 and tap-3 pair gates
     - 5.8 to 6.4 fF
   * - ``d1p``, ``d1n``
     - 9.3 fF, 7.5 fF

The summer's outputs still run outside the block to the two slicers. That
route is an estimate of 5 fF a side in ``circuits/rx_lane.sp``, the summer
bench and the loop bench (about 40 um of ``met3``).

Limits of this drawing
----------------------

The block is tall for its contents, because every row has two channels and
most nets need a track in several of them. The DAC units are not in a common
centroid, and the load resistors have no dummies. The gate wiring of the tap
pairs (6 to 10 fF, more than the gate of a tap-3 pair) slows the tap steps,
which ``doc/design_notes.rst`` records under "Tap steps slowed by the drawn
gate wiring".
