Design review
=============

The plan was reviewed before any circuit existed, by readers who had only the
specification and the plan, and a second time later by reading alone. Each
finding below was shown with a concrete failing case, the plan was changed,
and no limit was eased. The last column names the test or run that covers the
finding. Where that test does not exist yet, the finding stands in
``signoff/pending`` under the key given here.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Stage A took both phases' streams on one 400 MHz phase. Every edge
       of a divider clocked from ``ck_e`` lands inside the even streams'
       transition, and CMOS delay moves about 2x between ss and ff, so no
       fixed delay fits.
     - Blocks the PRBS rows
     - A latch-pair divider on ``ck_e`` and ``ck_o`` gives quadrature
       400 MHz clocks in a fixed order. The even streams are taken on the
       phase after ``ck_o``, the odd ones on the phase after ``ck_e``, and
       every later stage captures on the edge opposite its launch.
     - Row ``stage_a_margin`` (bench ``stage_a``, real slicer and SR latch
       at 20 and 300 mV) at every corner; the lane PRBS rows.
   * - R2
     - The model's statistical eye with noise was compared with a
       noiseless 350 UI transistor run, which alone differ by 28 mV.
     - Blocks ``model_agreement``
     - The model replays the transistor run exactly with noise and jitter
       off, and one routine measures both eyes on the same bits.
     - Row ``model_agreement`` (bench ``lane``, the model's replay of both
       lane runs) at every corner; unit tests of ``inner_eye`` and
       ``eye_agreement`` in ``model/tests/test_eye.cpp`` (equal eyes give
       0 %, a 1.25x eye 25 %, a different stimulus is refused).
   * - R3
     - With 90 % tap-1 settling, the residue of a 180 mV step costs 22 to
       36 mVpp of eye at ss and is invisible to a model with static taps.
     - Blocks ``eye_summer_slow``
     - Summer output pole above 4 GHz at ss with its real load, so the
       step settles to 98 % in 210 ps; the model takes the settled
       fraction from a block run.
     - Rows ``summer_pole``, ``summer_settled`` and ``dfe_tap1_settled``;
       ``model_agreement`` at ss.
   * - R4
     - With the summer's main pair off during calibration, every slicer
       input sits at VDD and the trim is found at the wrong common mode,
       so a 30 mV offset is left 6 to 15 mV wrong.
     - Costs margin
     - In cal the CTLE tail moves to a matched pair at VCM, the summer's
       main pair stays on and every tap is steered equally into both
       loads.
     - Row ``summer_cal_cm``. The 30-sample mismatch run of CTLE, summer
       and slicer together is pending as ``review_r4_mismatch_run``.
   * - R5
     - The margin was the upper inner edge less 20 mV, so a 40 mVppd eye
       passed training, and the gain targets summed to -1 dB.
     - Blocks ``eye_summer_slow``
     - ``rx_margin`` scans both eyes, keeps the smaller inner edge and
       subtracts a 16-code floor (about 51 mV). CTLE lowest-code DC gain
       at least 0 dB.
     - Row ``ctle_dc_gain_lowest``. Logic bench cases (bench ``logic``):
       a lowest code with a 35 mV inner edge and a next code with 60 mV
       (the next is kept), only the lower eye closed, and no code
       qualifying (FAIL with its cause).
   * - R6
     - A 2 mV trim step gave about 48 mV of range at ff, and a 200 mV
       threshold DAC pinned dLev on the board hop.
     - Blocks ``trim_range``
     - DAC unit current from a replica of the slicer input pair, trim
       designed for +-80 mV, threshold DAC sign and 7 bits (+-400 mV).
       dLev at full scale ends training in FAIL with its own cause.
     - ``trim_range`` at every corner with the step printed. Logic bench
       case on the board hop with dLev at its limit (every code rejected
       with that cause).
   * - R7
     - A PWL transmitter that starts at its first bit charges the board
       coupling capacitors to that bit's level, and with a 10 us time
       constant the eye sits 400 mV off centre.
     - Blocks the PRBS rows
     - Every transmitter is at zero differential for the operating point
       and a 16 UI lead-in.
     - Row ``lane_pad_mean`` (within 10 mV of zero).
   * - R8
     - The diagram loaded the even decision into ``rx_dff`` on ``ck_o``,
       so its output moved while the odd slicer was still deciding.
     - Costs margin
     - Each ``rx_dff`` is clocked by the phase of the latch it loads.
     - Row ``dfe_tap3_settled`` and the ``rx_dff`` hold figure of bench
       ``dfe_loop``.
   * - R9
     - The logic left reset next to the first ``ck100`` edge, inside the
       reset tree's delay at ss.
     - Costs margin
     - ``rx_ctrl`` asserts reset asynchronously and releases it through a
       two-stage synchroniser.
     - Logic bench case releasing reset just before the first ``ck100``
       edge, and the Icarus reset test (row ``reset_unknowns``). Recovery
       and removal slack at the slow and fast Liberty corners, rows
       ``recovery_slack_slow``, ``removal_slack_slow``,
       ``recovery_slack_fast`` and ``removal_slack_fast`` (bench ``flow``).
   * - R10
     - The stock flow timed only the typical corner.
     - Blocks the slack rows
     - The flow script sets ``CORNERS = slow fast`` with the kit's slow and
       fast Liberty and a 5 % derate, and fails on a missing report.
     - The four slack rows (bench ``flow``), and ``make flow_test``, whose
       copies of the reports without the slow or the fast one make the
       figures fail.
   * - R11
     - Repeated block runs and the faults made the CI run 25 to 40
       minutes at ss.
     - Costs time
     - Batched block runs, every fault aimed at a block's own short
       deck, and the lane's 256 compared bits split into two halves that
       run side by side. The whole run is still over 30 minutes on 8 cores
       and stands in the pending list (``ci_time``).
     - The CI log prints each bench's wall time and the lane program's
       CPU seconds.

Second review
-------------

These cases concern the logic. Each rule is part of the logic's description
in the architecture and in ``doc/logic.rst``, and the logic bench (bench
``logic``, row ``logic_failures``) runs each case around the model.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - An odd bit slip swaps the even and odd phases seen by the loops.
       With slip 1 the even error updates the odd taps and the reverse, and
       a one-code difference between the phases grows until both taps hit
       their rails. Offset calibration likewise trims the wrong slicer.
     - Blocks training
     - ``rx_lms``, ``rx_offset_cal`` and ``rx_margin`` take the
       time-ordered bits from before the slip. The slip applies only to
       the output word and the PRBS checker.
     - Logic bench case training at slip 1, which must give the codes,
       word count and margin of slip 0.
   * - S2
     - A word limit or full-scale dLev at one CTLE code ended bring-up in
       FAIL before the higher codes were tried, while the 18,432-word worst
       case assumes all eight codes are tried.
     - Blocks training on a lossy channel
     - In the CTLE loop a word limit or full-scale dLev rejects that code,
       records the cause and moves on. FAIL follows only after the top
       code.
     - Logic bench case where code 0 times out and code 2 opens the eye
       (REJECT shows the time-out at code 0, LOCK at code 2).
   * - S3
     - Training started at reset, before short mode could be written, and
       had no defined restart after FAIL or when the far end starts late.
     - Blocks short mode and late link partners
     - The sequencer waits in IDLE after reset until a start bit is
       written. A new start from LOCK or FAIL repeats calibration and
       training in the current mode, which is locked while training runs.
     - Logic bench cases for a start after a short-mode write and a
       restart from FAIL.

Review of the first lane
------------------------

The first lane (every block in transistors, PRBS7 over the cable with both
aggressors, codes picked by hand) was read netlist by netlist with its block
runs and its CI figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - ``dfe_tap3_settled`` read 96.6, 70.8 and 94.5 % at tt, ss and ff. The
       deck separated a 20 mV tap-3 step with a reference summer whose own
       slicers sat near zero and kicked back unlike the loop's, and the old
       ``rx_dff`` also switched late with outputs that crossed low.
     - Blocks ``eye_summer_slow``
     - The deck takes half the difference of two copies with tap 3 at +6
       and -6 on a larger cursor; ``rx_dff`` has a faster slave and strong
       pull-ups.
     - Row ``dfe_tap3_settled`` at every corner (bench ``dfe_loop``).
   * - L2
     - Tap full scales of 143, 71 and 46 mV at ff against cable cursors of
       144, 81 and 46 mV at CTLE code 0, so every tap sat at full scale at ff.
     - Costs eye at ff
     - A lower summer load (gain down 1.3 dB) and larger tap units.
     - Rows ``tap1_headroom``, ``tap2_headroom`` and ``tap3_headroom``
       (bench ``model``, full scale over the cursor at every corner, at
       least 1.25) and ``tap2_range``, ``tap3_range`` (bench ``summer``).
   * - L3
     - The slicer decided in 232 ps and the SR latch took 84 ps at ss,
       against 200 and 80 ps of the tap-1 budget.
     - Blocks ``dfe_tap1_settled`` at the crossed corners
     - A shorter input pair, wider tail, latch and buffers, and stronger SR
       latch pull-downs.
     - Rows ``slicer_decision_slow`` and ``srlatch_slow`` (bench
       ``slicer``); ``dfe_tap1_settled``; the crossed corners of
       ``doc/crossed_corners.rst``.
   * - L4
     - The bench clock sat at the centre of the raw pulse, about 70 ps late
       for the DFE summer.
     - Costs eye
     - The model places the clock at the centre of the equalised eye (the
       largest h0 less every cursor outside the taps' reach) and moves it to
       the bathtub's centre where the eye at 1e-12 is open; the lane uses
       that phase.
     - The lane bench prints ``sampling_delay_ps``; ``model_agreement`` at
       every corner.
