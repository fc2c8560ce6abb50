Crossed corners
===============

The signed-off corners move temperature, supply and passives together with the
process. Here each block's shortest bench runs once at four crossings that
separate them. ``make corners`` writes ``build/corners/crossed.toml``, which
includes the project's configuration and adds only these corners, so every
figure is judged against its own row. Mismatch samples are left out. All
figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ``ss_cold``
     - ss
     - 1.71
     - -40
     - high
   * - ``ff_hot``
     - ff
     - 1.71
     - 125
     - low
   * - ``ss_passive_low``
     - ss
     - 1.71
     - 125
     - low
   * - ``ff_passive_high``
     - ff
     - 1.89
     - -40
     - high

The figures below come from two partial runs of the same configuration, one
for ``summer``, ``slicer``, ``ctle`` and ``term`` and one for ``dfe_loop``.
The ``dfe_loop`` run used the slicer before its last change (tail w=14, the
narrower DAC legs), which decides about 2 ps faster at ss than the final one.
``stage_a`` and ``dff_hold`` have not been run at the crossings.

Termination
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot
     - ss_passive_low
     - ff_passive_high
   * - ``return_loss_db``
     - at least 10
     - 23.8
     - 24.6
     - 24.0
     - 23.6

CTLE
----

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot
     - ss_passive_low
     - ff_passive_high
   * - ``peak_top_db``
     - at least 7
     - 10.07
     - 7.54
     - 7.22
     - 10.45
   * - ``peak_lowest_db``
     - at most 2
     - -0.27
     - -0.16
     - -0.16
     - -0.26
   * - ``dc_gain_lowest_db``
     - at least 0
     - 4.99
     - 3.13
     - 3.11
     - 5.04

Low passives cost the CTLE most of its peaking margin. With both the
degeneration resistors and capacitors low, the zero moves up and the boost at
800 MHz falls.

Summer
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot
     - ss_passive_low
     - ff_passive_high
   * - ``tap1_range_mv``
     - at least 120
     - 150.6
     - 184.5
     - 161.9
     - 217.2
   * - ``tap1_bits``
     - at least 5
     - 5
     - 5
     - 5
     - 5
   * - ``pole_ghz``
     - at least 4
     - 7.79
     - 9.22
     - 9.62
     - 7.61
   * - ``settled_pct``
     - at least 98
     - 99.47
     - **97.93**
     - 98.56
     - 98.63
   * - ``cm_shift_mv``
     - at most 20
     - 6.1
     - 1.5
     - 0.2
     - 1.2
   * - ``gain_db``
     - none
     - 4.57
     - 0.58
     - 0.01
     - 5.17
   * - ``tap2_range_mv``
     - none
     - 97.8
     - 109.4
     - 101.0
     - 127.1
   * - ``tap3_range_mv``
     - none
     - 53.9
     - 60.9
     - 55.6
     - 72.2

The tap-1 step misses ``summer_settled`` at ``ff_hot`` (97.93 %). The summer's
gain falls to 0.6 dB there and to 0 dB at ``ss_passive_low``, where the load
resistors are low and the pair is hot. The tap full scales follow the same
load, while the cursors also fall with the pair's gm, so the ratio of each
full scale to its cursor does not shrink. The cursors themselves have not been
measured at the crossings.

Slicer
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot
     - ss_passive_low
     - ff_passive_high
   * - ``decision_ps``
     - 200 (budget)
     - 177.3
     - 140.3
     - 190.2
     - 97.7
   * - ``latch_ps``
     - 80 (budget)
     - 79.4
     - 57.2
     - 77.4
     - 42.7
   * - ``trim_range_mv``
     - at least 50
     - 237.2
     - 213.6
     - 216.0
     - 104.9
   * - ``trim_step_mv``
     - none
     - 7.66
     - 6.94
     - 7.00
     - 3.45
   * - ``thr_range_mv``
     - none
     - 297.5
     - 364.5
     - 332.5
     - 266.3
   * - ``input_cm_mv``
     - none
     - 440
     - 367
     - 361
     - 456

The SR latch reads 79.4 ps at ``ss_cold``, within 0.6 ps of its budget.

DFE loop
--------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot
     - ss_passive_low
     - ff_passive_high
   * - ``tap1_settled_pct``
     - at least 98
     - 98.91
     - 98.98
     - 99.48
     - **97.52**
   * - ``tap3_settled_pct``
     - at least 98
     - 99.33
     - 99.96
     - 99.37
     - 98.97
   * - ``overdrive_min_mv``
     - none
     - 17.9
     - 17.2
     - 18.6
     - 16.6
   * - ``dff_hold_ps``
     - none
     - 216.4
     - 178.5
     - 250.1
     - 114.9

The closed tap-1 loop misses ``dfe_tap1_settled`` at ``ff_passive_high``
(97.52 %). At the signed-off ff corner the same row reads 98.29 %.

Open
----

Two rows fail at the crossings and are not mended yet: ``summer_settled`` at
``ff_hot`` and ``dfe_tap1_settled`` at ``ff_passive_high``. Both concern the
tap-1 step with fast devices, and their cause has not been traced yet.

The summer and loop benches drive the summer at a fixed 1.375 V, so these runs
do not show what the CTLE's output common mode costs. It leaves the summer's
1.3 to 1.45 V input window at ss (1.278 V) and ff (1.570 V), and it is left as
it is until a block or lane run shows a cost.

The slicer changed after these runs: its threshold now comes from a second
input pair on a voltage DAC. That changes the slicer's decision time and its
kickback, so the slicer and ``dfe_loop`` figures above are those of the
earlier slicer, and ``make corners`` has not been rerun on the present one.
Each open item stands in ``signoff/pending``.
