Pohdri receiver datasheet
=========================

Pohdri is the receive half of a 1.6 Gb/s NRZ SerDes lane in SKY130 at 1.8 V.
It takes a differential pad pair to a 16-bit word at 100 MHz, with half-rate
sampling on an 800 MHz clock that the chip supplies. It is meant for an
accelerator chip that links boards over a 1.5 m twinax cable and neighbouring
chips over a short board hop. There is no CDR, so the clock must arrive at the
phase of the eye centre.

The IP is two parts that are joined by their code and data pins. The analog
lane ``rx_lane`` (``circuits/rx_lane.sp``) is hand-written SPICE on the SKY130
PDK's devices, and of its blocks only the summer is drawn. The logic
``rx_ctrl`` (``rtl/``) finishes the deserialisation and trains the lane. It
is synthesisable SystemVerilog, clocked by ``ck100`` from the lane.

Function
--------

The pads feed a 100 ohm termination to an on-chip common mode (VCM, about
1.2 V) and a source-degenerated CTLE with eight boost codes. Two half-rate
current-mode summers, one for the even and one for the odd bits, add a
three-tap DFE to the CTLE output. Tap 1 of each summer is steered directly by
the other phase's SR latch, tap 2 by its own latch, and tap 3 by a flip-flop
that holds the other phase's decision one period longer. Each summer drives a
data slicer and an error slicer (StrongARM, with an offset trim and, on the
error slicers, a threshold DAC), and each slicer drives an SR latch. The four
800 Mb/s streams pass through two transistor 1:2 stages, and the logic takes
the 16 lines of stage B on both edges of ``ck100``.

Equalisation is DFE-first. The taps cancel the post-cursors, so the CTLE only
adds the boost that the taps can't give, and noise and crosstalk are not
lifted with it. After a start the logic trims the four slicers, then walks
the CTLE codes up from the lowest, adapts the taps and the data level (dLev)
by sign-sign LMS at each code, and keeps the first code whose scanned
error-slicer margin is positive.

.. code-block:: text

    padp -- rx_pad --+                        +-- rx_summer E --+-- rx_slicer DE -- rx_srlatch --+-- tap-1 to summer O, tap-2 to E
    padn -- rx_pad --+-- rx_term -- rx_ctle --+                 +-- rx_slicer EE -- rx_srlatch   +-- rx_dff (ck_e) -- tap-3 to O
                                              +-- rx_summer O --+-- rx_slicer DO -- rx_srlatch --+-- (the same, phases swapped)
                                                                +-- rx_slicer EO -- rx_srlatch
    4 slicer streams, 800 Mb/s -- rx_des2 x4 (stage A, 400 MHz) -- rx_des2 x8 (stage B, 200 MHz) -- rx_ctrl: last 1:2, 8:16 gearbox, training
    ckp/ckn (800 MHz) -- rx_clkbuf -- ck_e, ck_o -- rx_div2 x3 -- 400, 200 and 100 MHz clocks
    iref (100 uA) -- rx_bias -- every block

Codes 0 to 3 of the CTLE carry a low-frequency shelf of about 2 dB, half of
it gone near 50 MHz, which shortens the cable's tail beyond tap 3. In
calibration the CTLE's inputs are opened from the pads by series switches and
held at VCM, so the trim sees the CTLE's own offset and a line that is still
driven does not reach it. The error slicers' threshold ladder follows the
summer output's common mode in both modes.

Short mode is meant for the board hop. It halves the CTLE tail current and
turns off the current of taps 2 and 3 in both summers. The mode is chosen by
software before a start, because the lane can't tell the channels apart.

The VCM divider alone has an 8 kohm source, and the two coupling capacitors on
the board are 200 nF in parallel for the common mode, so it would take
milliseconds to charge them after power-up or a cable attach. Every start
therefore begins with SETTLE, a fixed number of words in which ``settle`` turns
on a second divider of about 21 ohm in the termination. The pads' common mode
then comes within 10 mV of its level in tens of microseconds, before the first
calibration word.

Pins
----

The analog lane, ``rx_lane``:

.. list-table::
   :header-rows: 1
   :widths: 22 8 20 50

   * - Pin
     - Direction
     - Domain
     - Function
   * - ``padp``, ``padn``
     - in
     - line
     - Receive pair, coupled through capacitors on the board. The lane
       terminates it in 100 ohm differential to VCM.
   * - ``ckp``, ``ckn``
     - in
     - 800 MHz
     - Half-rate clock pair, complementary. The even summer is sampled on the
       rising edge of ``ckp`` after the buffer, the odd one half a period later.
   * - ``iref``
     - in
     - bias
     - Reference current, 100 uA drawn out of the pin by the chip's current
       sink. Every bias of the lane is mirrored from it.
   * - ``rst``
     - in
     - asynchronous
     - Divider reset, active high. It must come from the same chip reset as
       ``rst_n`` of the logic, because it fixes the bit order into the logic.
       While it is high the 400, 200 and 100 MHz clocks stop low.
   * - ``short``, ``cal``
     - in
     - static
     - Short mode and offset calibration, from ``short_mode`` and ``cal`` of
       the logic
   * - ``settle``
     - in
     - static
     - Low-impedance VCM path on, from ``settle`` of the logic. It draws
       about 19 mA at tt from ``vdd_pads_term`` while it is high.
   * - ``boost_2`` to ``boost_0``
     - in
     - static
     - CTLE code, 0 the lowest boost
   * - ``tap1e_5`` to ``tap1e_0``, ``tap1o_*``
     - in
     - static
     - Tap-1 codes of the even and odd summer, sign (bit 5) and magnitude
   * - ``tap2e_*``, ``tap3e_*``, ``tap2o_*``, ``tap3o_*``
     - in
     - static
     - Tap-2 and tap-3 codes, sign (bit 4) and magnitude
   * - ``trim_de_*``, ``trim_ee_*``, ``trim_do_*``, ``trim_eo_*``
     - in
     - static
     - Slicer offset trims, sign (bit 5) and magnitude
   * - ``thr_ee_*``, ``thr_eo_*``
     - in
     - static
     - Error-slicer thresholds, sign (bit 7) and magnitude. The data slicers'
       thresholds are tied to zero inside the lane.
   * - ``bde_3`` to ``bde_0``, ``bdo_*``, ``bee_*``, ``beo_*``
     - out
     - ``ck100``, both edges
     - Stage B outputs (even and odd data, even and odd error), eight serial
       bits at each edge of ``ck100``
   * - ``ck100``
     - out
     - 100 MHz
     - Word clock for the logic, from the third divider
   * - ``vdd_pads_term``, ``vdd_bias``, ``vdd_ctle``, ``vdd_summers``,
       ``vdd_slicers``, ``vdd_tap3_ff``, ``vdd_clocks``, ``vdd_deser``
     - supply
     -
     - 1.8 V, one pin for each group of blocks so that the energy of each
       group can be measured. On the chip they join the same supply.
   * - ``vss``
     - supply
     -
     - ground

Every code and control pin is a CMOS level. The static pins are driven by
flip-flops of the logic, so they change only just after a rising edge of
``ck100``. Bus pins are written most significant bit first, so
``boost_2 boost_1 boost_0`` is ``boost[2:0]``.

The logic, ``rx_ctrl``:

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Port
     - Direction
     - Function
   * - ``ck100``
     - in
     - Word clock from the lane. Every register of the logic runs on it.
   * - ``rst_n``
     - in
     - Chip reset, active low, asserted asynchronously and released through
       a two-stage synchroniser
   * - ``bde``, ``bdo``, ``bee``, ``beo`` [3:0]
     - in
     - Stage B lines from the lane
   * - ``addr`` [5:0], ``wdata`` [15:0], ``wr``
     - in
     - Register port, written on the rising edge of ``ck100`` while ``wr``
       is high
   * - ``rd``, ``rdata`` [15:0]
     - in, out
     - ``rdata`` is the register at ``addr`` while ``rd`` is high and 0
       otherwise. It is not registered.
   * - ``word`` [15:0], ``word_valid``
     - out
     - Received word after the bit slip, bit 0 first in time
   * - ``boost`` [2:0], ``short_mode``, ``cal``, ``settle``
     - out
     - To ``boost_*``, ``short``, ``cal`` and ``settle`` of the lane
   * - ``tap1_e``, ``tap1_o`` [5:0], ``tap2_e``, ``tap2_o``, ``tap3_e``, ``tap3_o`` [4:0]
     - out
     - To the lane's tap pins
   * - ``trim_de``, ``trim_ee``, ``trim_do``, ``trim_eo`` [5:0], ``thr_ee``, ``thr_eo`` [7:0]
     - out
     - To the lane's trim and threshold pins

The register port is synchronous to ``ck100``, so a host on another clock
must cross into ``ck100`` first. Note that ``ck100`` runs only while ``rst``
is low and the 800 MHz clock is present.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Value
   * - Supply
     - 1.8 V ±5 % (1.71 to 1.89 V)
   * - Temperature
     - −40 to 125 °C
   * - Data rate
     - 1.6 Gb/s NRZ, half-rate sampling
   * - Clock
     - 800 MHz on ``ckp``/``ckn``, driven through 50 ohm a side with 60 ps
       edges, at the phase of the eye centre
   * - Output word
     - 16 bits at 100 MHz
   * - Reference current
     - 100 uA out of ``iref``
   * - Transmitter
     - 800 mVppd into a matched load, 50 ohm a side, 80 ps edges, coupled
       through capacitors on the board. The receiver sets its own common mode
       (VCM about 1.2 V).
   * - Termination
     - 100 ohm differential in ``res_high_po``. Each pad carries 286 to
       369 fF to ground at 800 MHz (ff to ss, 328 fF at tt) with its pad
       plate, ESD diodes, strap and the CTLE input with its series switch
       (bench ``term`` through ``signoff sim`` on commit dcdd026, schematic). The differential return loss to 800 MHz is
       at least 20.4 dB (ss), 27.7 dB at tt.
   * - Cable
     - 1.5 m twinax with board traces, 16 dB loss at 800 MHz, −32 dB FEXT
   * - Board hop
     - 4 dB loss at 800 MHz, −24 dB FEXT, used in short mode
   * - Aggressors
     - two pairs beside the victim, PRBS9 and PRBS11 at their own phases

The channels are the project's coupled RLGC ladders with skin-effect and
dielectric loss, and no compliance with a standard is claimed. The rows of
the results are judged at the three corners of the locked limits file:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (°C)
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80
     - 27
     - typical
   * - ss
     - slow
     - 1.71
     - 125
     - high
   * - ff
     - fast
     - 1.89
     - −40
     - low

Crossed corners (for example ss at −40 °C) are run outside CI by
``make corners``, and the document "Crossed corners" records what they gave.

Registers
---------

Registers are 16 bits wide. Unlisted addresses read 0 and ignore writes. Codes
are sign and magnitude with the sign bit on top, as on the pins, and a sign
of 1 is negative. Access is RW (read and write), RO (read only) or W (takes
effect on the write and reads 0). The override registers take a value when
written and return the live pin value when read, so a readback shows what the
lane gets, trained or overridden.

.. list-table::
   :header-rows: 1
   :widths: 8 13 17 7 7 48

   * - Address
     - Name
     - Field
     - Reset
     - Access
     - Function
   * - 0x00
     - CTRL
     - [0] start
     - 0
     - W
     - 1 starts a run
   * -
     -
     - [1] short
     - 0
     - RW
     - short mode for the next start
   * -
     -
     - [2] prbs31
     - 0
     - RW
     - the checker expects PRBS31, otherwise PRBS7
   * -
     -
     - [6:3] slip
     - 0
     - RW
     - bit slip of ``word`` and the checker, 0 to 15
   * - 0x01
     - STATUS
     - [3:0] state
     - 0
     - RO
     - sequencer state, see below
   * -
     -
     - [7:4] cause
     - 0
     - RO
     - cause of FAIL, see below
   * -
     -
     - [8] lock, [9] fail
     - 0
     - RO
     - state is LOCK, state is FAIL
   * -
     -
     - [12:10] code
     - 0
     - RO
     - CTLE code being trained, or kept
   * -
     -
     - [13] short
     - 0
     - RO
     - mode of the current run
   * - 0x02
     - MARGIN
     - [15:0]
     - 0
     - RO
     - margin of the last scan in threshold codes, two's complement
   * - 0x03
     - FLOOR
     - [7:0]
     - 13
     - RW
     - margin floor in threshold codes (13 codes is about 52 mV at tt in the model's block runs)
   * - 0x04
     - PRBSERR
     - [15:0]
     - 0
     - RO, W
     - checker mismatches in LOCK, saturating at 0xFFFF. Any write clears it.
   * - 0x05
     - WORDS
     - [15:0]
     - 0
     - RO
     - words from the end of the last SETTLE to LOCK or FAIL, saturating
   * - 0x06
     - REJECT
     - [2k+1:2k]
     - 0
     - RO
     - why CTLE code k was passed over, see below
   * - 0x07
     - CAL_LIMIT
     - [15:0]
     - 2048
     - RW
     - word limit of calibration
   * - 0x08
     - ADAPT_LIMIT
     - [15:0]
     - 1536
     - RW
     - word limit of adaptation at each CTLE code
   * - 0x09
     - MARGIN_LIMIT
     - [15:0]
     - 512
     - RW
     - word limit of the margin scan
   * - 0x0A
     - LMS_STEP
     - [7:0]
     - 16
     - RW
     - votes for one LMS code step, at least 1
   * - 0x0B
     - SETTLE
     - [7:0] window, [11:8] span
     - 128, 2
     - RW
     - the LMS has settled when no code moved more than span codes in a
       window of that many words
   * - 0x0C
     - DWELL
     - [7:0]
     - 16
     - RW
     - words that a margin probe must stay clear
   * - 0x0D
     - CAL_WORDS
     - [7:0]
     - 4
     - RW
     - words of one ones count in calibration
   * - 0x0E
     - VCM_SETTLE
     - [15:0]
     - 12288
     - RW
     - words of SETTLE at every start (12,288 is 122.88 us), 0 to skip it
   * - 0x10
     - OVERRIDE
     - [0] boost, [1] taps, [2] trims, [3] thresholds
     - 0
     - RW
     - drive that group of pins from the registers below instead of training
   * - 0x11
     - BOOST
     - [2:0]
     - 0
     - RW
     - CTLE code
   * - 0x12
     - TAP1
     - [5:0] even, [13:8] odd
     - 0
     - RW
     - tap-1 codes
   * - 0x13
     - TAP2
     - [4:0] even, [12:8] odd
     - 0
     - RW
     - tap-2 codes
   * - 0x14
     - TAP3
     - [4:0] even, [12:8] odd
     - 0
     - RW
     - tap-3 codes
   * - 0x15
     - TRIM_DATA
     - [5:0] DE, [13:8] DO
     - 0
     - RW
     - data-slicer trims
   * - 0x16
     - TRIM_ERROR
     - [5:0] EE, [13:8] EO
     - 0
     - RW
     - error-slicer trims
   * - 0x17
     - THRESHOLD
     - [7:0] EE, [15:8] EO
     - 0
     - RW
     - error-slicer thresholds
   * - 0x18
     - DLEV
     - [6:0] even, [14:8] odd
     - 0
     - RO
     - dLev of the LMS in threshold codes
   * - 0x19
     - EDGES
     - [6:0] upper, [14:8] lower
     - 0
     - RO
     - smaller inner edge of the two phases for each eye in the last scan

A write to CTRL sets every field at once. To start a run in short mode, write
``0x0003``, because ``0x0001`` alone would also clear ``short``. Start and
short are registered by the same write, so one write is enough.

Bring-up
--------

With the supply, ``iref`` and the 800 MHz clock present, the chip reset is
asserted (``rst`` high on the lane, ``rst_n`` low on the logic) and released.
The dividers start on the release, and the logic leaves reset on the second
edge of ``ck100``. Every code is then 0 and the sequencer waits in IDLE, so
that software can set short mode, the slip and the limits first.

A run is started by writing 1 to ``CTRL.start``, and the mode in
``CTRL.short`` at that moment is held until the next start. A start is taken
in IDLE, LOCK and FAIL and ignored while a run is in SETTLE or training. The run then goes
through these states, and each working state has its own word limit (one word
is 10 ns):

1. SETTLE. ``settle`` is high for ``VCM_SETTLE`` words (register 0x0E,
   12,288 words or 122.88 us at reset) and every loop is held. A count of 0
   skips the state.
2. CAL. ``cal`` is asserted, the error thresholds sit at zero and the four
   slicers are trimmed side by side by counting ones. A trim at full scale
   with its slicer still giving all ones or all zeros ends in FAIL with cause
   2, and ``CAL_LIMIT`` words without finishing end in FAIL with cause 1.
3. ADAPT, from CTLE code 0. The LMS adapts taps 1 to 3 and dLev of each
   phase, starting from the codes of the previous CTLE code. In short mode
   taps 2 and 3 stay at 0. When the LMS has settled the run goes to MARGIN.
   ``ADAPT_LIMIT`` words without settling, or dLev at full scale, reject the
   code.
4. MARGIN. The loops are frozen and the error slicers scan the inner edges of
   the upper and lower eye on both phases. The margin is the smallest edge
   less ``FLOOR``. A positive margin keeps the code and the run goes to LOCK,
   while a margin of 0 or less, or ``MARGIN_LIMIT`` words, rejects it.
5. A rejected code writes its reason into ``REJECT`` and the next code starts
   in ADAPT. After code 7 is rejected the run ends in FAIL with cause 3.
6. LOCK. The codes stay as trained and the PRBS checker counts mismatches in
   ``PRBSERR``. One line error counts three mismatches.

In the worst case every code is tried, which takes 2,048 + 8 x (1,536 + 512)
= 18,432 words (184 us) after SETTLE, so 30,720 words (307 us) from the start
with the reset value of ``VCM_SETTLE``. In the CI run of commit 8ec665a both
links locked at CTLE code 0 on the model at every corner, the longer of the
two in 798 to 1,042 words after SETTLE (bench ``model``, WORDS register). A new start from LOCK or FAIL
repeats SETTLE, calibration and training. For example, a board-hop link is
brought up by writing ``0x0003`` to CTRL, polling STATUS until bit 8 (lock)
or bit 9 (fail) is set, and then writing PRBSERR to clear it before the data
check.

.. list-table:: Status codes
   :header-rows: 1
   :widths: 20 10 70

   * - Field
     - Value
     - Meaning
   * - ``STATUS.state``
     - 0
     - IDLE, waiting for a start after reset
   * -
     - 1
     - CAL, offset calibration
   * -
     - 2
     - ADAPT, LMS at the code in ``STATUS.code``
   * -
     - 3
     - MARGIN, margin scan at that code
   * -
     - 4
     - LOCK
   * -
     - 5
     - FAIL
   * -
     - 6
     - SETTLE, the low-impedance VCM path on
   * - ``STATUS.cause``
     - 0
     - none
   * -
     - 1
     - calibration time-out
   * -
     - 2
     - trim saturated, a slicer's offset is beyond the trim range
   * -
     - 3
     - no code with a positive margin after the top code
   * - ``REJECT`` (two bits a code)
     - 0
     - not tried, or kept
   * -
     - 1
     - adaptation word limit
   * -
     - 2
     - dLev at full scale
   * -
     - 3
     - margin not positive, or scan time-out

The override registers are meant for characterisation. With an ``OVERRIDE``
bit set, that group of pins follows the registers whatever the sequencer
does. The document "Lane logic" describes the loops in detail.

Common-mode settling
~~~~~~~~~~~~~~~~~~~~

The receiver sets the common mode of the line on its side of the board's
coupling capacitors, so after power-up or a cable attach the capacitors must
charge to VCM before calibration can trim the CTLE at its working point.
Software needs no wait of its own for this. It writes the start bit as soon
as reset is over (with short mode in the same write if wanted), and SETTLE
runs first. After a cable attach, or after the far end has been powered
down, software writes the start bit again, from LOCK or FAIL, so that
SETTLE is repeated before the lane trains on the new line.

While ``settle`` is high, a second divider of about 21 ohm (Thevenin) holds
VCM, and the pads' common mode charges through the transmitter, the
termination and that divider. With two 100 nF capacitors and the far end idle
at its own common mode, the pads' common mode comes within 10 mV of its
settled level in the times below, from empty capacitors at the start of
SETTLE. The project row ``start_up_settled`` holds it under the reset value of
SETTLE, 122.88 us. The settled level with ``settle`` high differs from the
divider's own level by a few mV, which the divider then takes up with its
1.6 ms time constant, and the path draws the supply current in the table from
``vdd_pads_term``.

.. list-table:: Common-mode settling (bench ``start_up`` through
   ``signoff sim`` on commit d0dc475, schematic)
   :header-rows: 1

   * - Corner
     - Settling to 10 mV (us)
     - Settled level less the divider's (mV)
     - Supply current with ``settle`` high (mA)
   * - tt
     - 62.6
     - 3.7
     - 18.8
   * - ss
     - 70.6
     - 6.3
     - 14.8
   * - ff
     - 56.7
     - −4.8
     - 23.7

The settling time grows in proportion to the common-mode capacitance, so a
board with larger coupling capacitors needs a larger ``VCM_SETTLE``. Two
220 nF capacitors, for example, would take 2.2 times as long, 155 us at ss,
so ``VCM_SETTLE`` must then be at least 15,600 words.

When ``settle`` falls, the pfet leg of the path opens about 2 ns before the
nfet leg, and the pads' common mode dips by 263 mV for 1.9 ns at tt (214 mV
for 2.2 ns at ss, 315 mV for 1.6 ns at ff, same runs). The capacitors lose
under 0.06 mV in it, and the dip falls in the words that calibration blanks at
its start.

Results
-------

Every row of the specification and every row that the project adds is
below, at each corner. The bench that made each figure is named, and "From"
says what it simulated. "Extracted layout" is the drawn summer as Magic
extracts it (capacitance only). "Schematic, summer extracted" is a run of the
transistor netlists in which the summer is that extracted netlist, and
"schematic" a run of a bench that holds no summer. "Model" figures come from
the bit-by-bit model around the Verilated logic, on block runs made at the
same corner.

The lane rows are on the cable with both aggressor pairs, with the codes that
the logic found on the model at that corner. The lane is a noiseless
transient of 256 compared bits at each corner, so its zero errors prove no
error rate. The model's margins are estimates at 1e-12 that assume the
specification's 2 mV rms input noise carried through the front end at the
trained CTLE code (about 3.4 mV at the cable's slicers and 3.0 mV at the board
hop's at tt, each slicer's own 0.9 mV included), 1.5 ps rms clock jitter and
20 mV of minimum latch overdrive. They are the worst of 289 pairs of aggressor
phases (16 a UI for each aggressor and the bench's own 0.37 and 0.71 UI) on
random data over the whole 96 UI pulse record, which holds PRBS31's long runs,
so the PRBS31 rows give the same figure. The model bench also prints the margin
at the bench's own phases and on PRBS7's 127 patterns, and the locks and worst
margin of 50 fixed mismatch seeds of slicer offsets and DAC gains.

.. include:: results.rst
   :start-after: .. begin results
   :end-before: .. end results

Plots
-----

.. figure:: plots/lane_eye_ss.png
   :width: 90%

   Differential summer output around each phase's sampling instant over the
   256 compared bits of both lane runs at ss, the corner of the eye row, with
   the trained codes. It is the transistor lane with the extracted summer,
   from the CI run of ``make check`` on a clean clone of commit 8ec665a
   (inner eye 295.2 mVppd). ``doc/plots/eye.py`` made it from the lane
   bench's ``eye.csv``.

.. figure:: plots/channel_loss.png
   :width: 90%

   Insertion loss and FEXT of both channels, the RLGC ladder netlists in
   ngspice against the analytic models. Channel model, made by ``make plots``
   at commit f855a2c, when the channel files were added (they are unchanged
   since). The crosses mark the specification's 16 dB and 4 dB at 800 MHz and
   its FEXT.

.. figure:: plots/training.png
   :width: 90%

   Training of the Verilated logic on the model, cable and board hop in short
   mode: CTLE code, taps, dLev and margin against words from the start.
   Model, made by ``make model_plots`` on the model bench's block runs at tt
   of the CI run of commit 8ec665a (summer extracted, front-end compression
   and the referred input noise in the model).

.. figure:: plots/bathtub.png
   :width: 90%

   Estimated error rate against the sampling phase for both trained links,
   from the model's statistical eye (the same model run as the training
   figure). The cable's eye is closed at 1e-12 at CTLE code 0, which is the
   missed ``hmargin_cable`` row.

.. figure:: plots/summer_layout.png
   :width: 50%

   The drawn summer with its tap-1 switches, 85.8 um by 154.3 um, made by
   ``make layout_plot`` from the GDS of ``make layout`` at commit f75ebd2.
   The layout script has not changed the drawing since, so this is the
   summer that the run of the results table checked and extracted.

Energy and area
---------------

Energy per bit is the lane's mean supply current over the compared bits
times vdd, divided by 1.6 Gb/s. It includes the clock buffer and the
dividers, and leaves out the logic and the chip's 800 MHz clock source.
The split by block comes from the lane runs of the same CI run, one supply
current for each group of blocks, and a group that no run has measured yet
reads "not measured".

.. include:: results.rst
   :start-after: .. begin energy
   :end-before: .. end energy

Only the summer is drawn, and its area is the one that its sign-off report
prints. For every other block the table gives the sum of its device areas
from the schematic (W x L x m of each transistor, the body of each
``res_high_po``, the plate of each ``cap_mim_m3_1`` and the area of each
diode), computed by ``tools/device_area.py``. That sum is a lower bound on
the block's area, because it leaves out spacing, wiring, wells, guard rings
and resistor heads. The summer shows how far apart the two can be, since
its drawing is about 16 times the sum of its devices. The logic's area is
the standard-cell area and the core area that the stock flow reports after
routing (bench ``flow``).

.. include:: results.rst
   :start-after: .. begin area
   :end-before: .. end area

Pending
-------

Every unmet row and every part not built yet stands in the project's pending
list with its reason and figure. A release is not cut while one stands,
except for a row that analysis and three recorded attempts show out of reach,
which stays printed as unmet with its best figure. The list as it stood when
the tables above were generated:

.. include:: results.rst
   :start-after: .. begin pending
   :end-before: .. end pending

The document "Design notes" gives what is known of each cause, under the
title that the reason cites.
