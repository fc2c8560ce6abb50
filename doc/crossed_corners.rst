Crossed corners
===============

The signed-off corners move temperature, supply and passives together with the
process. Here each block's shortest bench runs once at four crossings that
separate them. ``make corners`` writes ``build/corners/crossed.toml``, which
includes the project's configuration and adds only these corners, so every
figure is judged against its own row. Mismatch samples are left out.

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

Results
-------

Every figure below comes from one run of ``make corners`` on commit e65a735,
with the benches ``term``, ``ctle``, ``summer``, ``slicer``, ``stage_a``,
``dfe_loop`` and ``dff_hold`` at all four crossings, except the ``term`` and
``ctle`` rows. That commit has the CTLE with its low-frequency shelf at
2.4 kohm and the offset calibration with the input pair on, and the threshold
ladder that follows the slicer input's common mode. The summer is its extracted
layout in every bench that holds it (``ctle``, ``summer`` and ``dfe_loop``), and
every other block is the schematic. signoff's own table of the run marks each
row "on the schematic", because each bench also holds schematic blocks. Every
row is judged at all four crossings, including the rows that the signed-off
corners judge at ss or ff alone. The slicer's ``offset_after_trim`` needs
mismatch samples and was not run, and neither were the lane, model and offset
chain benches. A missed figure is in bold. Earlier runs on commits 1e84063 and
329dbf0 are quoted where they add a detail.

The shelf was then set to 2.9 kohm (commit 8ec665a), and ``rx_ctle`` is the
only circuit that changed between e65a735 and the product. The ``term`` and
``ctle`` rows below are from the same configuration's corners on the product's
circuits (``signoff sim build/corners/crossed.toml ctle`` and ``term`` with
``--corner ss_cold,ff_hot,ss_passive_low,ff_passive_high --samples 0 -j 2``,
on commit 6af9e65, whose ``ctle`` deck sets one front end to each code in
turn). The other benches hold no CTLE, so their figures stand for the product.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Limit
     - ``ss_cold``
     - ``ff_hot``
     - ``ss_passive_low``
     - ``ff_passive_high``
     - Status
   * - ``return_loss``
     - ``term``
     - at least 10 dB
     - 23.49
     - 23.86
     - 23.18
     - 23.00
     - met
   * - ``ctle_peak_top``
     - ``ctle``
     - at least 7 dB
     - 9.94
     - 7.47
     - 7.26
     - 10.43
     - met
   * - ``ctle_peak_lowest``
     - ``ctle``
     - at most 2 dB
     - 1.51
     - 1.75
     - 1.67
     - **2.04**
     - missed
   * - ``ctle_dc_gain_lowest``
     - ``ctle``
     - at least 0 dB
     - 2.68
     - 1.18
     - 1.20
     - 2.68
     - met
   * - ``tap1_range``
     - ``summer``
     - at least 120 mV
     - 131.86
     - 175.99
     - 146.06
     - 239.12
     - met
   * - ``tap1_bits``
     - ``summer``
     - at least 5 bits
     - 5.00
     - 5.00
     - 5.00
     - 5.00
     - met
   * - ``tap2_range``
     - ``summer``
     - at least 92.8 mV
     - **85.17**
     - 104.21
     - **90.08**
     - 140.33
     - missed
   * - ``tap3_range``
     - ``summer``
     - at least 51.8 mV
     - **48.79**
     - 57.90
     - **48.70**
     - 80.16
     - missed
   * - ``summer_pole``
     - ``summer``
     - at least 4 GHz
     - 5.90
     - 6.89
     - 7.35
     - 5.43
     - met
   * - ``summer_settled``
     - ``summer``
     - at least 98 %
     - **96.13**
     - **94.75**
     - **95.42**
     - **96.93**
     - missed
   * - ``summer_cal_cm``
     - ``summer``
     - at most 20 mV
     - 7.62
     - 1.19
     - 0.37
     - 1.04
     - met
   * - ``trim_range``
     - ``slicer``
     - at least 50 mV
     - 220.09
     - 195.38
     - 172.92
     - 167.65
     - met
   * - ``slicer_decision_slow``
     - ``slicer``
     - at most 200 ps
     - 172.34
     - 130.57
     - 179.08
     - 93.64
     - met
   * - ``srlatch_slow``
     - ``slicer``
     - at most 80 ps
     - 79.58
     - 57.35
     - 77.66
     - 42.83
     - met
   * - ``stage_a_margin``
     - ``stage_a``
     - at least 200 ps
     - 377.06
     - 445.55
     - 383.51
     - 475.13
     - met
   * - ``dfe_tap1_settled``
     - ``dfe_loop``
     - at least 98 %
     - 98.73
     - 98.65
     - 98.92
     - 98.73
     - met
   * - ``dfe_tap3_settled``
     - ``dfe_loop``
     - at least 98 %
     - **86.62**
     - **94.42**
     - **81.10**
     - 99.20
     - missed
   * - ``dff_hold_fast``
     - ``dff_hold``
     - at least 0 ps
     - 188.33
     - 125.14
     - 189.26
     - 91.44
     - met

Five rows are missed, and ``make corners`` ends with an error for that reason.
Two of them, ``summer_settled`` and ``dfe_tap3_settled``, are already missed at
the signed-off corners on the extracted summer. The others are new at the
crossings: the tap-2 and tap-3 ranges at both ss crossings, and the lowest CTLE
code's peaking at ``ff_passive_high`` on the 2.9 kohm shelf. The tap-1 loop,
which missed at ``ff_passive_high`` with the plain mirror (97.77 % in the run
on 329dbf0), now reads 98.59 % there.

Summer tap-1 step
-----------------

``summer_settled`` is missed at every crossing, worst at ``ff_hot``
(94.75 %). In each case the output at the sample is past its final value, so
the step overshoots and then creeps back. In the run on 329dbf0 the falling
step of 428 mV at ``ff_hot`` was 21 mV beyond its final value 210 ps after the
latch edge, and the rising step of 296 mV at ``ss_cold`` 10 mV beyond. This is
the miss of the signed-off corners (see "Tap steps slowed by the drawn gate
wiring" in the design notes).

Tap-2 and tap-3 ranges at ss_cold
---------------------------------

At ``ss_cold`` the tap-2 full scale is 85.17 mV against 92.8 mV and the tap-3
full scale 48.79 mV against 51.8 mV, and at ``ss_passive_low`` 90.08 and
48.70 mV. Tap 1 is lowest at ``ss_cold`` too (131.9 mV) but keeps 11.9 mV above
its row. The run on 1e84063 gave 86.29, 49.43, 91.30 and 49.35 mV, so the
threshold ladder's sense resistors on the summer outputs cost about 1 mV. With the plain mirror only ``ss_cold`` missed (87.9 and 51.57 mV in the
run on 329dbf0). The replica leaves the tap legs about 0.8 of their current at
ss, which takes ``ss_passive_low`` below the rows as well.

The DAC legs run out of headroom at ``ss_cold``. We checked this with a DC
operating point of the summer bench's circuit, built from the cells of the run
on 329dbf0 (extracted summer, every tap at full scale), at ``ss_cold`` and at
ss:

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ss_cold``
     - ss
   * - ``dump_gate`` and ``cas`` (V)
     - 1.017
     - 1.250
   * - Tap sum nodes (V)
     - 0.10 to 0.13
     - 0.26 to 0.31
   * - Drains of the largest DAC legs (mV)
     - 72 to 95
     - 181 to 213
   * - Summer supply current (mA)
     - 1.92
     - 2.19
   * - Tap-2 full scale (mV)
     - 88.1
     - 127.3

The cascode gate is one p-channel lvt diode below vdd, and that diode drops
0.69 V at -40 C against 0.46 V at 125 C with ss devices. The lvt cascodes take
0.89 to 0.99 V from gate to source at both corners, so with the gate 233 mV
lower the sum nodes fall to about 0.1 V and the legs below them leave
saturation. The summer then draws 0.27 mA less with every tap at full scale.
The cal common-mode shift also rises to 7.62 mV at ``ss_cold``, within its
20 mV but well above the other crossings.

The cursors the taps cancel do not shrink at ``ss_cold``. The CTLE's DC gain at
the lowest code (4.99 dB) and the summer's gain (4.08 dB) are among the highest
of the crossings, so the ratio of full scale to cursor is likely at its lowest
here. The model bench, whose headroom rows judge that ratio, was not run at the
crossings.

Tap-1 loop at ff_passive_high
-----------------------------

In the run on 329dbf0 ``dfe_tap1_settled`` read 97.77 % at ``ff_passive_high``,
the tap-1 share at the sampling edge 2.4 mV past its settled level on a
107.0 mV step, and 99.53 % there with the schematic summer. With the replica
bias it reads 98.73 % at that crossing and 98.65 to 98.92 % at the others.

Tap-3 loop
----------

``dfe_tap3_settled`` is missed at ``ss_cold`` (86.62 %), ``ff_hot``
(94.43 %) and ``ss_passive_low`` (81.10 %), and met only at
``ff_passive_high`` (99.20 %). As with tap 1, the tap-3 share at the sampling
edge is past its settled level (by 8.2 mV of a 48.1 mV step at
``ss_passive_low`` in the run on 329dbf0). The two hot crossings and both ss
crossings miss, so slow devices and heat each cost the tap-3 step. This is the
miss of the signed-off ss corner (see "Tap steps slowed by the drawn gate
wiring" in the design notes).

Lowest CTLE code at ff_passive_high
-----------------------------------

With the shelf at 2.9 kohm the lowest code peaks 2.036 dB at
``ff_passive_high`` (1.89 V, -40 C, resistors and capacitors high), against
1.957 dB at the signed-off ff corner and 1.51, 1.75 and 1.67 dB at the other
crossings. Only this crossing puts fast, cold devices and high passives
together; which of the three deepens the shelf most was not separated by a run.
The lowest code's bandwidth there is 2.97 GHz. A shallower shelf would bring this crossing under
2 dB, but the shelf's depth is what opens the cable's eye at tt (0 UI at
1e-12 with 2.4 kohm, 0.263 UI with 2.9 kohm, see the design notes, "Shelf depth
with the referred noise"), so the shelf stays at 2.9 kohm and the miss stands
in ``signoff/pending``.

Close to the limits
-------------------

The SR latch reads 79.58 ps at ``ss_cold``, 0.42 ps inside its 80 ps. The
CTLE's top-code peaking is 7.26 dB at ``ss_passive_low`` and 7.46 dB at
``ff_hot``, the two crossings with low passives, against 9.94 and 10.43 dB
with high ones. The lowest code peaks 1.98 dB at ``ff_passive_high`` with
the 2.4 kohm shelf and 2.04 dB with the 2.9 kohm shelf of the product (see
"Lowest CTLE code at ff_passive_high").

What the crossings leave out
----------------------------

The summer and loop benches drive the summer at a fixed 1.375 V, so these runs
do not show what the CTLE's output common mode costs. The ``ctle`` bench puts
that common mode at 1.308, 1.366, 1.379 and 1.464 V at ``ss_cold``,
``ff_hot``, ``ss_passive_low`` and ``ff_passive_high``, so it leaves the
summer's 1.3 to 1.45 V input window at ``ff_passive_high``.

Each missed row is listed as pending in the sign-off, with its figures.
