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
       subtracts a floor of 13 codes at reset (about 52 mV at tt). CTLE lowest-code DC gain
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

Review of the receiver as built
-------------------------------

The receiver as it stood after the drawn summer, the flow and short mode was
read netlist by netlist and module by module, with small operating-point and
ac runs of single blocks and an Icarus run of the PRBS checker. Findings B6
and B8 concern bring-up in a real system.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - ``rx_prbs_check`` predicts each bit from the received bits before it,
       and a stream stuck at zero satisfies both recurrences, so 1,000
       all-zero words gave 0 errors with PRBS7 and PRBS31.
     - A dead stage B in LOCK reads as a clean link
     - A run of 8 equal bits (PRBS7) or 32 (PRBS31) in LOCK sets the sticky
       ``STATUS.sync_lost`` and puts ``PRBSERR`` at 0xFFFF, both cleared by a
       write to ``PRBSERR``.
     - Icarus unit cases stuck at 0 and at 1 and true patterns through their
       longest runs, both polynomials (``tb/rx_units_tb.sv``, bench
       ``logic``); ``cable_lock`` with every data line held low (bench
       ``logic``).
   * - B2
     - Both circuit faults failed block rows (``tap1_bits`` and
       ``trim_range``), while the specification asks that one move a row of
       the model.
     - A requirement of CI not met
     - Fault ``circuit_ctle_shelf_leg`` wires the CTLE's shelf into resistor
       leg 0 instead of leg 2, and the model bench's ``hmargin_cable`` must
       catch it. Fault ``circuit_threshold_ladder`` swaps the width and length
       of the slicer's threshold ladder loads, which no block row reads, and
       the model bench's ``threshold_reach`` must catch it.
     - The two ``[[fault]]`` entries in ``signoff/rx.toml``. The threshold
       ladder fault was caught at tt, ss and ff by ``signoff sim`` on a
       patched copy (design notes, "A model-row fault that every corner
       catches"); the shelf fault stands in ``signoff/pending`` while
       ``hmargin_cable`` misses at ff without it.
   * - B3
     - The model added 2 mV rms at each slicer input whatever the CTLE code,
       while the specification's 2 mV is input noise.
     - Optimistic margins
     - The 2 mV is applied at the pads as a white density up to 1.6 GHz and
       carried through the pads-to-summer transfer at the current code, and
       each slicer adds its own noise from a .noise run.
     - Unit tests in ``model/tests/test_noise.cpp`` (a flat gain of 2, a
       single pole against its closed form, garbled and missing tables);
       ``hmargin_cable`` and ``hmargin_board_short`` (bench ``model``).
   * - B4
     - Short mode lifts the summer's output common mode by about 100 mV while
       the threshold ladder stayed put, so code +127 tripped at 324.5 mV
       against a board-hop data level near 360 mV at tt.
     - Blocks training on the board hop
     - A slow loop holds the threshold ladder's common mode at the slicer
       input's in both modes, and the model's slicer block runs take the
       error slicer at each link's own common mode.
     - Row ``threshold_reach`` (bench ``model``, at least 1.1 at every
       corner); the slicer bench's ``thr_range_short_mv``.
   * - B5
     - The shelf peaked 1.86 dB at ss but 2.11 and 2.12 dB at tt and ff at
       the lowest code, and the bench's bandwidth, read under the 1 MHz
       gain, could not see the series switches.
     - Costs margin; a figure that can't see a cost
     - The shelf resistor is 2.9 kohm, set at ff. The bench reads dc at
       100 kHz and the lowest code's bandwidth under its mid-band gain.
     - Locked row ``ctle_peak_lowest`` at ss and row
       ``ctle_peak_lowest_tt_ff``; ``bw_lowest_ghz`` with the known-answer
       row ``ctle_bw_reference`` (bench ``ctle``). The model's margins on PRBS31
       traffic are the rows ``hmargin_cable_prbs31`` and
       ``hmargin_board_short_prbs31`` (bench ``model``, every corner), with
       ``hmargin_<link>_prbs7_ui`` printed beside them. One transistor lane
       case carries PRBS31's longest runs through the shelf (``make
       lane-prbs31``, not in CI): 0 errors in 256 bits and a 160.8 mV eye
       at tt (signoff sim on be21937, schematic, summer extracted).
   * - B6
     - The board's coupling capacitors charge through the 8 kohm VCM divider
       with a 1.6 ms time constant, and a start right after reset trims a
       starved CTLE.
     - Blocks the first training in a real system
     - A low-impedance VCM path in ``rx_term``, a divider of about 21 ohm
       that ``settle`` switches on, held on by the SETTLE state for
       ``VCM_SETTLE`` words (12,288 at reset) at each start.
     - Project row ``start_up_settled`` (bench ``start_up``, from empty
       coupling capacitors with the far end idle): 62.6, 70.6 and 56.7 us
       at tt, ss and ff against 122.88 us (signoff sim on d0dc475,
       schematic). Logic bench cases ``settle_length``,
       ``settle_from_lock`` and ``s3_restart_from_fail`` check SETTLE's
       length at reset and when written, ``settle`` and the starts from
       LOCK and FAIL.
   * - B7
     - The offset chain trimmed and read at CTLE code 0 with every tap at
       code 0, so the dump pair carried the same current in both and its
       mismatch was never seen.
     - Costs margin
     - The offset chain trims at code 0 with cal asserted and reads with cal
       released at the codes that training keeps on the cable at tt.
     - Row ``offset_chain_trimmed`` (bench ``offset_chain``, 30 samples,
       codes from ``tests/cases/tt_codes.spice``); ``make
       offset_chain_test``.
   * - B8
     - The loop bench ran tap 1 at code 8 with ideal-timed clocks, while
       training keeps it at codes 11 to 16 on the cable (13 and 14 at tt,
       16 and 15 at ss, 11 and 12 at ff, even and odd; model bench on
       d66155b).
     - Costs margin
     - The loop bench runs all three taps of both summers at the codes that
       training keeps at its corner (``tests/cases/trained_codes.spice``,
       from ``make trained_codes``), with ``ck_o`` 40 ps late through its
       own clock buffer, so the odd-to-even tap-1 loop gets 585 ps.
     - Rows ``dfe_tap1_settled`` (98.55, 98.09 and 98.70 % at tt, ss and
       ff) and ``dfe_tap3_settled`` (95.36, 75.62 and 99.41 %, missed at
       tt and ss, ``signoff/pending``) on bench ``dfe_loop`` (signoff sim on
       9667d56, summer extracted); ``tests/trained_codes_known.py`` in
       ``make unit``.
   * - B9
     - The slicer bench's ideal clock gives 170 mV of trim, quoted as the
       lane's. Through ``rx_clkbuf``, +31 trips at 70.5 mV at tt.
     - Misleading figures
     - Documents take the lane's trim from the block runs.
     - Model bench block runs (``tests/cases/tt.params``).
