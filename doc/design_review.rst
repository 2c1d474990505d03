Design review
=============

The plan was reviewed before the first schematic by reviewers who had only the specification and the
plan. A second review of the plan followed. This table keeps each finding, what we did about it, and the
bench and figure that now cover it. Figures come from the sign-offs of gensa and ota_core in the
clean-clone ``.ci/run`` of 2026-12-25 on commit 83d411c, whose circuit and benches are those of this
landing, with ota_core extracted from its layout and the other cells as schematics, unless the row
names another run.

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
     - loop prints ``vg_v``: V(G) is 0.062 to 0.090 V above vss over the five corners, below the plan's
       0.10 V since the NMOS are now 0.3 um long. The Ir sink runs at a fifth of the bias density from
       its own diode, so it keeps its current there. ``phase_margin`` met, 80.7 to 95.2 degrees.
   * - 2
     - Rc had to pass I_tail/2 while slewing and left triode.
     - serious
     - gm6 near 3 mS, Rc near 700 Ohm at slow_hot.
     - step prints ``rc_vds_max_mv``, the largest Vds of Rc in the slewing window: 97 to 129 mV with the
       200 uA tail. ``settle`` met, at most 0.034 %.
   * - 3
     - Noise above the loop crossover was left out of the budget.
     - serious
     - Cs 3 pF, Cc 2.5 pF, 0.8 pF more on each output, flip-around switch under 70 Ohm.
     - noise prints ``sampled_uvrms``, ``hold_uvrms`` and ``out_uvrms``: 61, 162 and 173 uV at typical,
       85 C. ``noise`` met.
   * - 4
     - An NMOS pair left saturation at slow_cold.
     - serious
     - PMOS pair, vcm_in at 0.30 vdd, wide tail source.
     - loop prints the pair's Vds at the input common mode vcm (``pair_vds_v``). With the extracted core
       the device's Vdsat can no longer be read, and the operating points at vcm +- 30 mV stopped
       converging over mismatch, so the ends of the window are not measured now and stand open in the
       pending list (input-common-mode-window). The sample row is met at every corner.
   * - 5
     - A CMFB on the first-stage loads made a positive common-mode loop.
     - serious
     - The CMFB drives three quarters of the second-stage PMOS loads. The first stage sets its own
       common mode.
     - loop prints ``cm_dc_sign`` = 1 at every corner. ``cm_phase_margin`` met, 77.7 to 86.2 degrees.
   * - 6
     - From bias_en to run every switch was off and the outputs drifted to a rail.
     - serious
     - Reset configuration until the first ph1: top plates at vcm_in, bottom plates and outputs at vcm,
       both OTA stages' differences cleared, CMFB sense at vctrl.
     - wake prints ``ramp_excursion_mv`` (at most 335 mV, fast_hot) and ``ramp_tracking_mv``: S leads
       n1 by up to 298 mV for a few ns while the bias starts, and by at most 63 mV from 20 ns later
       (``ramp_tracking_late_mv``, fast_cold). The excursion passes the plan's 0.3 V at typical and
       at the fast corners; ``device_max_v`` stays at most 1.39 V (row 8).
   * - 7
     - A release just after a rising edge started with a stale ph2.
     - serious
     - Falling-edge synchroniser, precharge until the next rising edge, run on it, ready on the next
       hold edge.
     - wake releases pd just after each edge and 1 ns before a falling edge: ``ready_ns`` 339 ns.
       ``wake_time`` met, ``wake_error`` met at every corner (at most 0.0060 %, slow_hot).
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
     - pd feeds iref from a PMOS mirror on vdd and counts its current (``iref_na``, 4.3 nA).
       ``pd_current`` met, 1.19 uA at fast_hot with the CMFB keeper.
   * - 10
     - The M6 replica ran at another drain voltage.
     - minor
     - M6r is a diode at Vgs6. The residue is inside the zero budget.
     - ``phase_margin`` at every corner, 80.7 to 95.2 degrees.
   * - 11
     - The slewing budget used I_tail/Cc.
     - minor
     - I_tail/(2 Cc) per side, slewing within 40 ns.
     - step prints ``slewing_ns`` (time to 90 % of the step): 8.3 ns at typical, 11.0 ns at slow_hot.
   * - 12
     - The CI budget left out the faults and the model.
     - minor
     - Faults aim at short benches, sfdr timed first.
     - .ci/run prints its wall time: 1353 s on 8 cores on a clean clone, with the model bench at five
       corners and three planted faults in gensa.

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
       transient differ by more than 25 %. With bootswitch drawn, the operating point's figure comes from
       a copy of the switch whose gate is held as the flip-around gates are, carrying 100 uA, since the
       extracted devices carry no stable names.
     - loop prints ``ron_op_ohm`` and ``ron_tran_ohm``: 49.1 and 49.0 Ohm at typical, at most 2.3 %
       apart at fast_hot (sign-off run of 2026-12-26 on 4ca2e37). The OTA currents are compared with a
       transient as well, see finding 26.
   * - 2
     - The wake bench never released pd just before a falling edge.
     - serious
     - wake also releases pd 1 ns before a falling edge and reports the worst of three releases.
     - wake, ``ready_ns`` and ``ready_error_pct``. Fixed.
   * - 3
     - Settling and phase margin can be signed off on the schematic OTA.
     - serious
     - ota_core gets its own configuration of kind analog, and step and loop load its extracted netlist.
     - Built. ota_core is drawn, clean in DRC and LVS, and every bench of the whole circuit simulates
       its extraction. ``settle`` (at most 0.034 %) and ``phase_margin`` (at least 80.7 degrees) are met
       on it, and signoff/ota_core.toml holds ota_loop to 84.7 degrees or more.
   * - 4
     - The CMFB capacitors cannot hold their common-mode values in power-down as planned.
     - serious
     - The driven gates are cut from the sense node and pulled to vdd in power-down (cmfb M1 to M3).
       The capacitors then float and keep their charge, and the reset configuration restores them
       against vctrl before the first ph1.
     - Fixed by the keeper of finding 13 below. The driven gates are still cut and pulled to vdd.
   * - 5
     - A fifth of the loads is too little to control the output common mode.
     - serious
     - The CMFB drives three quarters of the second-stage loads (M10, M11 three times M7, M9).
     - loop prints ``cm_dc_gain_db`` (8.7 to 10.4 dB). step at slow_cold over four mismatch samples
       (``signoff sim signoff/gensa.toml step --corner slow_cold --samples 4``, run of 2026-12-25):
       ``output_cm_error_mv`` from -27 to +23 mV, settling error 0.007 to 0.048 %. That run was on the
       circuit of the first landing. The systematic part is now removed (finding 24 below).

Review of the revised plan
--------------------------

The plan's new parts and the landed circuit were reviewed once more. This table holds every finding of
that review, with the bench and figure that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Bench and figure
   * - 13
     - The CMFB capacitors held vcm - vdd in power-down and were recharged by about 0.6 V at each wake-up.
     - serious
     - vctrl is no longer pulled to vdd. M11's gate is switched to vdd and a keeper of three PMOS at M11's
       length, fed by a pd-enabled triode sink and rhigh, holds vctrl near vctrl_nom (bias M12 to M22).
     - pd prints ``cmfb_hold_error_mv``: 22 mV at fast_hot (568 mV before), with ``idd_ua`` 1.19 uA.
       Runs of pd at the other corners, on this circuit before the unused bp7 mirror left bias, gave
       1.1 to 28.5 mV, the largest at slow_hot, where the keeper sits 29 mV above vctrl_nom (see the
       design notes). wake prints ``cmfb_wake_change_mv``:
       8.4 mV at typical, at most 22.9 mV (fast_hot).
   * - 14
     - A model that follows the input in track is at its final value at the hold edge, so
       settle_delta_pp equals the transistor error, and leaving out the clk-to-ph2 delay makes the
       model's error 1.65 times too small.
     - serious
     - The model holds zero in track, as the output shorts do, and starts each hold from zero
       after the clk-to-ph2 delay measured from the transistor step at the corner. It then slews and
       settles as a two-pole loop.
     - model prints every parameter at every corner: ``delay_ns`` 0.70 to 1.61 ns,
       ``slew_v_per_ns`` 0.069 to 0.116, ``crossover_mhz`` 52.7 to 101. ``model_agreement`` met,
       ``settle_delta_pp`` at most 0.034 pp (slow_cold). The model's own error at 40 ns is under
       0.0002 %, and the transistors keep a slow tail that a two-pole loop lacks, so the figure is close
       to the transistor error (design notes, pending item settling-tail).
   * - 15
     - Model noise of about 150 uV drawn at t + 40 ns and again at the final value would decide
       a 0.05 pp comparison about one time in three.
     - serious
     - The agreement run has the model's noise off. The 4096-sample record has it on,
       one seeded draw a hold.
     - ``model_agreement`` at every corner with ``noise_on`` 0. ``sfdr_4096_db`` with
       ``noise_uvrms`` from the corner's .noise run (143 to 181 uV): 85.2 to 90.0 dB.
   * - 16
     - Magic writes rhigh without EXTBlock and nSD, so the kit's DRC deck fails the drawn core.
     - serious
     - R1 and R2 are drawn with ``bar 0``. The layout script adds both layers over their bodies in the GDS.
     - drc of signoff/ota_core.toml: no violation.
   * - 17
     - precharge = released && !run falls in the same Icarus time step in which run rises, so a
       literal "precharge ends before run" check fails correct logic.
     - minor
     - The seq bench checks each rule one 1 ps step after every edge: precharge low
       whenever run is high, once each edge has settled.
     - seq prints ``failures`` 0 over 121 releases (every tenth of the period and 1 ns
       either side of each edge, short pd pulses of 1 to 260 ns) and ``reset_unknowns`` 0. The planted
       fault ready_one_clock_early gives 227 failures on a patched copy and is caught by sign-off.
   * - 18
     - A release just before a falling edge gives the shortest sequence.
     - minor
     - Already in the wake bench.
     - wake releases pd 1 ns before a falling edge among its three releases: ``ready_ns`` 339 ns,
       ``ready_error_pct`` at most 0.0060 %.
   * - 19
     - With 0.4 V held when the clock stops, the hold error reads 200 mV with a perfect keeper.
     - minor
     - pd runs in operation with zero differential input and takes its reference at the end of a track
       phase.
     - pd prints ``cmfb_track_drift_mv`` (0.013 mV at fast_hot), the change over the last cycle before
       power-down.
   * - 20
     - A model whose only nonlinearity is slewing reports over 80 dB SFDR whatever the switches
       do.
     - minor
     - A static odd-order term, fitted to a five-level staircase through the transistor S/H at the
       corner, read 40 ns into each hold.
     - model prints ``cubic``: -0.00027 to -0.0018 per V squared. ``sfdr_4096_db`` is
       85.2 to 90.0 dB against 65.7 to 73.8 dB on the transistor sfdr bench: the static term leaves out
       the input switches' distortion at 4.84 MHz, so sfdr_model, a stretch row, says little about the
       circuit (design notes).
   * - 21
     - The wide-metal rule also bounds TopMetal2.
     - minor
     - The rule script measures TopMetal2 as well.
     - ``make rules``: LU.b at most 6.52 um, 0.65 um beside wide Metal3, 0.70 um beside wide Metal5, no
       wide TopMetal2 line.
   * - 22
     - The sample row missed at slow_hot (0.55 %) and at fast_hot with vdd at 1.08 V (0.63 %).
     - serious
     - Tail 200 uA, NMOS at 0.3 um, Cs 3 pF and a narrower pair against its Miller input capacitance.
       The loop bench breaks its loops by series and shunt injection, since its old terminations
       overstated the loop gain by about 3 dB.
     - ``sample`` met at every corner, 0.14 to 0.33 %. loop prints ``dc_gain_db``: 51.3 to 57.5 dB,
       held by the row ``hold_loop_gain``. The crossings are in doc/crossings.rst.
   * - 23
     - Settling had only a factor of 2 of margin before the layout added its capacitance.
     - serious
     - As 22. The slew rate and the crossover rose with the tail.
     - ``settle`` on the extracted core at every corner: at most 0.034 % (slow_cold), so
       ``settle_fine`` is met too. ``noise`` 173 uV.
   * - 24
     - The output common mode sat up to 86 mV below vcm with no mismatch, with a common-mode loop gain
       of 8.7 to 10.5 dB.
     - serious
     - The gate of the mirrored loads comes from a slice of the second stage whose NMOS gate is the
       first-stage load gate, so the loads carry what M6 sinks when ctrl equals vctrl. The CMFB drives
       three quarters of the loads and its sense capacitors are 0.4 pF.
     - step prints ``output_cm_error_mv``: at most 15.7 mV (slow_hot), and at most 16.2 mV over six
       mismatch samples at slow_cold and fast_hot (rows ``output_common_mode`` and
       ``output_common_mode_mismatch``). loop prints ``cm_dc_gain_db``: 12.9 to 16.1 dB.
   * - 25
     - The cross-coupled pair M19, M20 was sized without mismatch, and a sample at fast_cold could tip
       the first stage into regeneration.
     - serious
     - M19 and M20 went from 0.63 to 0.56 um. From the operating point of the schematic core at
       fast_cold, that takes the pair's share of the load conductance from 79 % to about 71 %.
     - ota_loop over six mismatch samples at fast_cold (signoff/ota_core.toml): net differential output
       conductance of the first stage 22.1 to 32.8 uS, where zero is regeneration (row
       ``first_stage_margin_mismatch``), and loop gain 56.6 to 58.7 dB (``hold_loop_gain_mismatch``).
   * - 26
     - The loop and noise benches impose the switch voltages of a transient but not its OTA
       currents.
     - minor
     - loop also runs the whole circuit into a settled hold and fails when the supply current
       in its operating point differs from the transient by more than 5 %. The core's extracted devices
       carry no stable names, and a 0 V source on its one supply pin tipped an operating point under a
       planted fault out of convergence, so the tail and second stages are compared inside the whole
       circuit's current, of which the core draws about 87 %.
     - loop prints ``supply_op_ua`` and ``supply_tran_ua``: 1165.9 and 1164.6 uA at
       typical (0.12 %), at most 0.65 % apart over the five corners (slow_cold), with the core's share
       ``ota_tran_ua`` 792 to 1186 uA.
   * - 27
     - The boosted switch's top plate dips below vdd at clock edges and forward-biases M3's
       junction by up to 0.34 V at fast_cold.
     - minor
     - Measured and recorded, no change. Until bootswitch was drawn, step integrated PSP's junction
       currents of M3 between clock edges. The extracted cell splits M3 into fingers with no stable
       names, so step now reads the bias from the node voltages only.
     - On the schematic switch (run of 83d411c): 7.1e-11 fC per edge at fast_cold and at most 2.9e-05 fC
       at fast_hot, against 1.5 fC that 0.1 % of a 0.5 V sample on 3 pF would be. With the drawn switch
       step prints ``m3_forward_mv``: 368 mV at fast_cold (sign-off run of 2026-12-26 on 4ca2e37).
   * - 28
     - The leaf schematics are instance grids joined by labels and show no topology.
     - minor
     - The datasheet carries the OTA core's topology as a drawn figure,
       ``scripts/plot_topology.py``, which refuses to draw if a drawn connection differs from
       ``cells/ota_core.cir``.
     - tests/test_plots.py checks the figure against the netlist, a swapped gate and an
       undrawn device.
   * - 29
     - The first stage's own common-mode loop, R1 and R2 onto M3 and M4, had no stability figure.
     - serious
     - ota_core brings the loop out on two pins (cm1 and loadgate) that the top level joins, so the loop
       bench breaks it there.
     - loop prints ``cm1_pm_deg`` at every corner: 59.0 to 67.9 degrees (row
       ``first_stage_cm_phase_margin``).

Third review
------------

The third review read the landed circuit's sign-off run, its waveforms and its held samples read again at
other instants, and the plan's new parts (margins, the other blocks drawn, rate modes, CI time). Figures
in rows 30 to 35 come from the sign-off run of 2026-12-26 on commit 4ca2e37, with bootswitch, sampler,
cmfb and ota_core extracted, and those in rows 36 to 41 from the clean-clone CI run of 2026-12-26 on
commit bca9c2b, with all six analog blocks extracted, unless the row names a scratch run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Bench and figure
   * - 30
     - The settling error fell near 20 ns after the hold edge, then swung back to 0.02 to 0.035 %
       between 35 and 50 ns, and set the settle figure at every corner.
     - serious
     - Found by runs: the common-mode transient of the hold edge, ringing in the first stage's own
       common-mode loop and turned into a difference by the unequal halves (ideal clamps on the output
       or first-stage common mode remove it). A 0.2 pF feedforward capacitor across each sense resistor, C11
       and C12 in ota_core, takes the pole at cm1 out of that loop (design notes, Settling dip).
     - step prints ``settle_20ns_pct``, ``settle_30ns_pct`` and ``settle_pct``: 0.105, 0.0137 and 0.0033 % at typical, 0.53, 0.050 and 0.0131 % at slow_cold (0.0187 % at 40 ns at typical before). The swing back is
       gone. loop prints ``cm1_pm_deg``: 92.5 to 102.3 degrees (59.0 to 67.9 degrees before). The row
       ``settle_goal`` (0.01 %) is missed at the slow corners and stands in the pending list with its
       figures.
   * - 31
     - HD3 at slow_cold set the SFDR at 65.7 dB, fixed before the hold settles, and the design notes
       named the wrong cause.
     - serious
     - Found by runs: the track current through the top-plate switches M1 and M2 of sampler, whose drop
       modulates their own overdrive (a 0.47 MHz tone gives HD3 at -84.7 dB, ideal input switches leave
       it, ideal top-plate switches remove it). M1 and M2 went from 4 to 12 um. The design note is
       corrected.
     - sfdr at every corner: 86.6 dB at slow_cold (65.7 dB before), 78.0 to 92.6 dB over the corners, 78.4 to 93.3 dB over six mismatch samples at typical (row ``sfdr_goal``, at least 72 dB).
   * - 32
     - The sfdr bench ran at reltol 1e-3 with numerical spurs near -78 dBc, close to a 72 dB goal.
     - minor
     - A 1 ns step in place of 0.5 ns, which had left spurs near -75 dBc once the blocks were extracted,
       and one run of the same deck at reltol 1e-4 for its floor.
     - Scratch runs of 2026-12-26, the sign-off deck at reltol 1e-3 against the same deck at 1e-4:
       86.6 and 82.1 dB at slow_cold, 92.6 and 94.7 dB at typical, 78.0 and 100.5 dB at fast_cold.
       At reltol 1e-4 every spur but HD3 lies below -98 dBc. The bench's floor is near -78 dBc at
       fast_cold, which sets its 78.0 dB there, 6 dB under the goal.
   * - 33
     - The model's own settling error at 40 ns was under 0.0002 %, so model_agreement read the circuit's
       error alone.
     - minor
     - The model bench also prints its difference at 20 and 30 ns.
     - model prints ``settle_20ns_delta_pp`` and ``settle_30ns_delta_pp``: 0.083 and 0.014 pp at typical, 0.48 and 0.049 pp at slow_cold, against 0.0033 and 0.013 pp at 40 ns. The two-pole model
       settles faster than the transistors there.
   * - 34
     - CI can run on 2 cores, and the sign-off took about 150 CPU minutes before three more blocks were
       extracted.
     - serious
     - ``.ci/run`` prints the sign-off's wall time and CPU minutes. KLU in the transients where a run
       at typical gave the same figures faster (never in .noise), and time steps that follow what the
       bench reads.
     - CPU of one run at typical, before and after, scratch runs of 2026-12-26 with the four blocks
       extracted: step 119 and 50 s (KLU, 0.5 ns step), sample 172 and 77 s (KLU, 0.5 ns), power 264
       and 113 s (KLU, 0.5 ns), wake 208 and 182 s (KLU), pd 150 and 142 s (KLU), offset 53
       and 38 s a sample (KLU, 0.5 ns), sfdr 389 and 314 s (KLU, 1 ns), loop 161 and 127 s (0.5 ns in
       its settled hold). Each kept its row figures. step's 20 ns reading moves by up to 5 %. The clean-clone run of 2026-12-26 on a92c8a4 printed
       189.4 CPU minutes for the sign-off, and the run before it 167.0. The model's staircase at a
       0.5 ns step took 55 s against 67 s at typical. The clean-clone run
       on 5e19680 printed 93.3 CPU minutes and 810 s of wall time, within the budget of 180.
   * - 35
     - M9 of bootswitch has its bulk on cascode, and moving it into bottom's well forward-biases its
       junction at turn-off.
     - minor
     - M9 in an isolated p-well of its own on cascode, M1, M2 and M7 in one on bottom, both inside an
       n-well ring on vdd with nBuLay.
     - lvs of signoff/bootswitch.toml: match. step and sfdr print ``junction_forward_mv``, the largest
       forward bias of any isolated-well junction of the input and flip-around switches: at most 158.7 mV (slow_cold), at M7's
       drain on link, below conduction.
   * - 36
     - With only bp scaled by the rate, vctrl_nom keeps its 10 MS/s value, since its sink hangs on bn,
       and the output common mode sits about 110 mV high at 2.5 MS/s.
     - serious
     - The reference diode stays at 10 uA and every sink on bn switches its units (one, two, four or
       eight), M10 of vctrl_nom among them, so every branch of bias follows the rate at the diode's
       density (design notes, Rate modes). The vcm_in divider is four units, one to four of them on.
     - step at slow_hot in each mode: ``output_cm_error_mv`` +6.0 mV at 2.5 MS/s, +2.2 mV at 5 MS/s,
       -5.4 mV at 10 MS/s, -20.7 mV at 20 MS/s. bias_alone: mirror ratio within 6.1 to 9.3 % of 2, 1/2
       and 1/4 (row ``mirror_ratio``, at most 10 %), vcmin within 0.23 mV.
   * - 37
     - Running the CMFB through a change of rate leaves C1 and C2 at the old vcm - vctrl, and the first
       ready sample 50 to 170 mV off in common mode.
     - serious
     - The sequencer synchronises rate1 and rate0 as it does pd, and on a change drops run and ready at
       once, applies the new mode while run is low, waits as after a release (twice as many hold edges
       at 20 MS/s), precharges, runs a full ph1 and raises ready on the hold edge that ends it.
     - rate_change at typical, 10 to 2.5, 2.5 to 20 and 20 to 10 MS/s: first ready sample within
       0.0075 % of the last of its mode and 15.4 mV of vcm, ready at most 0.70 of its budget. seq
       changes the rate at eight tenths of the period and 1 ns either side of each edge, between every
       pair of modes: 144 changes, 0 failures, among its rules ``run_falls_on_rate_change``. The planted
       fault ready_held_through_rate_change is caught by seq.
   * - 38
     - The share of the first stage's load conductance that M19 and M20 cancel changes with the
       current: its net conductance and the hold-loop gain in each mode.
     - serious
     - Shown in each mode. M19 and M20 do not switch yet.
     - ota_loop at fast_cold over 6 mismatch samples at 2.5 MS/s: 10.3 uS (at least 10). loop at
       fast_hot and slow_hot: 49.4 to 51.9 dB; 49.4 dB at slow_hot and 2.5 MS/s is missed and pending.
       The first stage's net conductance falls only from 34.5 to 19.7 uS from 10 to 2.5 MS/s there,
       since its common-mode sense resistors do not follow the current.
   * - 39
     - 140 pJ a sample cannot hold in every mode while iref, the bias diodes and the vctrl branch stay
       fixed.
     - serious
     - Only iref stays fixed, 12.2 uW. The divider's units are 1.5 times longer, and M10 is 20 uA. The
       row holds each mode to 140 pJ a sample plus 70 uW, and power prints the fixed part and the
       energy a sample apart.
     - power at typical: 0.392, 0.711, 1.33 and 2.45 mW at 2.5, 5, 10 and 20 MS/s, 0.85 to 0.93 of the
       budget. 152, 140, 132 and 122 pJ a sample over the fixed part.
   * - 40
     - Per-mode sfdr, the model per mode and the rate-change sweep would take CI past its budget.
     - serious
     - CI holds each mode's bounding rows only, and every new run was timed before it joined: loop at
       slow_hot and 20 MS/s 6.3 CPU minutes, rate_change about 12.5, the rest 1 to 4 each. step, sfdr,
       power and loop take the rate, with a time step in proportion to the period.
     - The clean-clone runs on 22a8823 and bca9c2b printed 325.4 and 271.5 CPU minutes, with the machine
       about half as fast as in the run on 5e19680 (93.3 minutes): the same sfdr run took 203 s of CPU
       at 05:30 and 390 to 396 s from 08:25. The rate-path fault moved to the bias block alone, and the
       10 MS/s power row shares the active power run, between the two. The budget stands in the
       pending list. ``make modes`` is not built yet.
   * - 41
     - The 20 MS/s settling rows would run only at 1.08 V, so no 20 MS/s figure would be held.
     - minor
     - Rows at typical and at slow_hot with vdd at 1.2 V, which must pass, beside the row at slow_hot.
     - step at 20 MS/s: 0.0088 % at typical, 0.015 % at slow_hot and 1.2 V, and 0.031 % at slow_hot
       and 1.08 V, all within 0.1 %.
   * - 42
     - vcm's current in power-down went unstated.
     - minor
     - The datasheet gives the power-down row's pins, vdd and iref, and vcm's current.
     - pd prints ``vcm_op_ua``, 0.89 uA settled at fast_hot, 1.02 uA in the row's window
       (``signoff sim`` on 0c23ad0).

Headroom against the device table
---------------------------------

The device table (``doc/devices.rst``) corrects the plan's headroom estimates. Short-channel thresholds
spread from 0.27 to 0.48 V (NMOS) and 0.28 to 0.52 V (PMOS) over the corners, not 0.43 to 0.55 V, and
long NMOS reach down to 0.07 V at fast_hot. The figures that matter, from schematic runs of the loop
bench with the extracted core:

.. list-table::
   :header-rows: 1

   * - Item
     - Plan, slow_cold
     - Measured, slow_cold
     - Measured, slow_hot
     - Measured, fast_hot
   * - V(G) above vss
     - at least 0.10 V
     - 0.064 V
     - 0.090 V
     - 0.088 V
   * - Pair Vds, input common mode at vcm
     - not given
     - 366 mV
     - 370 mV
     - 447 mV
   * - V(S) above the first-stage level n1
     - 0 V
     - 22 mV
     - 20 mV
     - 17 mV
