Block interfaces
================

Every block is one subcircuit in ``circuits/``, named as its file, built from
SKY130 devices of the combined ngspice library (``sky130_fd_pr__nfet_01v8``,
``pfet_01v8``, their ``_lvt`` variants, ``res_high_po`` and ``cap_mim_m3_1``)
with junction areas (``ad as pd ps``) on every transistor. The kit library
sets ``scale=1u``, so ``w``, ``l``, ``ad`` and ``pd`` are written in um and um².
For one finger of width W we use ``ad=as=0.29*W`` and ``pd=ps=2*(W+0.29)``.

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
     - common mode 1.3 to 1.45 V
   * - summer output, slicer input
     - common mode about vdd - 0.4 V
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
``nb_ctle``, ``nb_sum`` and ``nb_dac`` is the gate voltage at which an
``nfet_01v8`` of w=2 l=0.5 (one finger) in saturation carries 25 uA at the
typical corner. A block sets its currents by mirroring with l=0.5 and a
width in proportion. The slicer's threshold DAC is the exception: its unit
of about 4 uA uses w=0.42 l=0.8, because a shorter unit of that current would
be below the kit's minimum width.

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
     - sign 0 acts as a positive voltage added to ``inp - inn``
   * - ``thr[7:0]``
     - sign 0 with magnitude m moves the decision threshold to
       ``inp - inn = +m`` steps; the data slicers hold it at zero
   * - ``short``
     - high in short-channel mode: CTLE tail halved, taps 2 and 3 off
   * - ``cal``
     - high during offset calibration

Decision path
-------------

The even summer is sampled on the rising edge of ``ck_e`` and the odd one on
the rising edge of ``ck_o``. For the even summer, ``d1p/d1n`` come from the odd
data SR latch (``q``/``qb``), ``d2p/d2n`` from its own data SR latch, and
``d3p/d3n`` from the ``rx_dff`` that ``ck_o`` loads with the odd data latch.
The odd summer is wired the same way with the phases swapped.
