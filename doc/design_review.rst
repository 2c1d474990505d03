Design review
=============

The plan was reviewed before the first schematic by reviewers who had only the specification and the
plan. A second review of the plan followed. This table keeps each finding, what we did about it, and the
bench and figure that now cover it. Figures come from schematic runs of ``signoff run
signoff/gensa.toml -j 8`` of 2026-12-25, on the circuit of this landing, unless the row names another.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Bench and figure
   * - 1
     - An NMOS Rc with its bulk on vss needed a gate above vdd at fast_hot.
     - serious
     - PMOS pair, NMOS second stage, PMOS Rc and Mrcr each in an n-well on its own source.
     - loop prints ``vg_v``: V(G) is 0.131 to 0.170 V above vss over the five corners. ``phase_margin`` met.
   * - 2
     - Rc had to pass I_tail/2 while slewing and left triode.
     - serious
     - gm6 near 3.4 mS, Rc near 560 Ohm, Veff of Rc above I_tail Rc.
     - step prints ``rc_vds_max_mv``, the largest Vds of Rc in the slewing window: 55 to 85 mV.
       ``settle`` met.
   * - 3
     - Noise above the loop crossover was left out of the budget.
     - serious
     - Cs 2 pF, Cc 2.5 pF, 0.8 pF more on each output, flip-around switch under 70 Ohm.
     - noise prints ``sampled_uvrms``, ``hold_uvrms`` and ``out_uvrms``: 74, 175 and 190 uV at typical,
       85 C. ``noise`` met.
   * - 4
     - An NMOS pair left saturation at slow_cold.
     - serious
     - PMOS pair, vcm_in at 0.30 vdd, wide tail source.
     - loop prints the pair's Vds - Vdsat with the input common mode 30 mV either side of vcm
       (``pair_headroom_low_v``, ``pair_headroom_high_v``): at least 105 mV at slow_cold, 52 mV at
       slow_hot. The loop bench holds this figure in place of the sample bench, since its operating
       point takes a second where a transient takes a minute.
   * - 5
     - A CMFB on the first-stage loads made a positive common-mode loop.
     - serious
     - The CMFB drives half of the second-stage PMOS loads. The first stage sets its own common mode.
     - loop prints ``cm_dc_sign`` = 1 at every corner. ``cm_phase_margin`` met, 114 to 118 degrees.
   * - 6
     - From bias_en to run every switch was off and the outputs drifted to a rail.
     - serious
     - Reset configuration until the first ph1: top plates at vcm_in, bottom plates and outputs at vcm,
       both OTA stages' differences cleared, CMFB sense at vctrl.
     - wake prints ``ramp_excursion_mv`` (at most 269 mV, typical) and ``ramp_tracking_mv``: S leads
       n1 by up to 324 mV for about 3 ns while the bias starts, and by at most 58 mV from 20 ns later
       (``ramp_tracking_late_mv``).
   * - 7
     - A release just after a rising edge started with a stale ph2.
     - serious
     - Falling-edge synchroniser, precharge until the next rising edge, run on it, ready on the next
       hold edge.
     - wake releases pd just after each edge and 1 ns before a falling edge: ``ready_ns`` 339 ns.
       ``wake_time`` met, ``wake_error`` met at every corner (at most 0.040 %, slow_hot).
   * - 8
     - A flip-around gate reached 2.64 V during wake-up.
     - serious
     - Outputs held in reset before any ph2, boost under 0.9 vdd, cascoded turn-off.
     - step, sfdr and wake print ``device_max_v`` over every device pair of the p-side input and
       flip-around switches: at most 1.39 V at fast_cold and at fast_hot.
   * - 9
     - iref kept flowing in power-down, and G at vdd left one off device in a path.
     - serious
     - Series switch on iref, G pulled to vss.
     - pd feeds iref from a PMOS mirror on vdd and counts its current (``iref_na``, 4 nA).
       ``pd_current`` met, 0.84 uA at fast_hot.
   * - 10
     - The M6 replica ran at another drain voltage.
     - minor
     - M6r is a diode at Vgs6. The residue is inside the zero budget.
     - ``phase_margin`` at every corner, 86 to 92 degrees.
   * - 11
     - The slewing budget used I_tail/Cc.
     - minor
     - I_tail/(2 Cc) per side, slewing within 40 ns.
     - step prints ``slewing_ns`` (time to 90 % of the step): 12 ns at typical, 16 ns at slow_hot.
   * - 12
     - The CI budget left out the faults and the model.
     - minor
     - Faults aim at short benches, sfdr timed first.
     - .ci/run prints its wall time. One sfdr run takes about 2.5 minutes at typical (see README).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Bench and figure, and status
   * - 1
     - Phase margin and noise taken in an operating point where the bootstrap capacitors are open, so
       the switches are off.
     - serious
     - The loop and noise decks first run a lone bootswitch in transient, then impose its boost, the
       floating top plates and the CMFB sense node through noiseless 1 uS conductances behind DC-only
       filters. loop fails when the flip-around switch's resistance in the operating point and in the
       transient differ by more than 25 %.
     - loop prints ``ron_op_ohm`` and ``ron_tran_ohm`` (45 and 45 Ohm at typical). Fixed in part: the
       OTA currents are not yet compared with a transient, which is listed as open.
   * - 2
     - The wake bench never released pd just before a falling edge.
     - serious
     - wake also releases pd 1 ns before a falling edge and reports the worst of three releases.
     - wake, ``ready_ns`` and ``ready_error_pct``. Fixed.
   * - 3
     - Settling and phase margin can be signed off on the schematic OTA.
     - serious
     - ota_core gets its own configuration of kind analog, and step and loop load its extracted netlist.
     - Not built yet: the layout of ota_core is listed as open, and so are the rows it will bind.
   * - 4
     - The CMFB capacitors cannot hold their common-mode values in power-down as planned.
     - serious
     - The driven gates are cut from the sense node and pulled to vdd in power-down (cmfb M1 to M3).
       The capacitors then float and keep their charge, and the reset configuration restores them
       against vctrl before the first ph1.
     - Still open and listed: no sub-microamp replica of vctrl holds them in power-down yet, and no row
       reads their voltage.
   * - 5
     - A fifth of the loads is too little to control the output common mode.
     - serious
     - The CMFB drives half of the second-stage loads (M10, M11 equal to M7, M9).
     - loop prints ``cm_dc_gain_db`` (8.7 to 10.4 dB). step at slow_cold over four mismatch samples
       (``signoff sim signoff/gensa.toml step --corner slow_cold --samples 4``, run of 2026-12-25):
       ``output_cm_error_mv`` from -27 to +23 mV, settling error 0.007 to 0.048 %. Fixed as the case
       asks. Without mismatch the output common mode at the settle point still sits 8 mV below vcm at
       slow_cold, 49 mV at typical and 86 mV at fast_hot, since a common-mode loop gain near 3 corrects
       little of a systematic load imbalance. This is listed as open.

Headroom against the device table
---------------------------------

The device table (``doc/devices.rst``) corrects the plan's headroom estimates. Short-channel thresholds
spread from 0.27 to 0.48 V (NMOS) and 0.28 to 0.52 V (PMOS) over the corners, not 0.43 to 0.55 V, and
long NMOS reach down to 0.07 V at fast_hot. The figures that matter, from schematic runs of the loop
bench:

.. list-table::
   :header-rows: 1

   * - Item
     - Plan, slow_cold
     - Measured, slow_cold
     - Measured, slow_hot
     - Measured, fast_hot
   * - V(G) above vss
     - at least 0.10 V
     - 0.131 V
     - 0.161 V
     - 0.170 V
   * - Pair Vds - Vdsat, input common mode at vcm - 30 mV
     - not given
     - 105 mV
     - 52 mV
     - 129 mV
   * - Tail Vds - Vdsat, input common mode at vcm + 30 mV
     - not given
     - 89 mV
     - 91 mV
     - 334 mV
