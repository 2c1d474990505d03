Crossings of the corners
========================

The sign-off corners pair slow transistors with low supply and slow passives, and fast ones with
high supply and fast passives. The ranges of the specification also allow the crossings below, so we
run the shortest bench of each block once at each of them, outside CI (``make crossings``).

==================  =======  =======  ========  ===========
Crossing            Process  vdd (V)  temp (C)  res/cap/hbt
==================  =======  =======  ========  ===========
slow_cold_high      ss       1.32     -40       wcs/wcs/wcs
fast_hot_low        ff       1.08     85        bcs/bcs/bcs
slow_fast_passives  ss       1.08     85        bcs/bcs/bcs
fast_slow_passives  ff       1.32     -40       wcs/wcs/wcs
==================  =======  =======  ========  ===========

The benches and the blocks they exercise:

- loop: ota_core, cmfb and bias in the hold-mode loop
- pd: the whole circuit in power-down
- step: bootswitch, sampler, clkgen and the OTA settling a 1 V step
- sample: the whole sample-and-hold on a staircase
- wake: the sequencer and the wake-up

Results
-------

Made by ``python3 scripts/crossings.py -j 2`` on commit e09efaa with uncommitted changes to
Makefile, benches/loop.sp, benches/noise.sp, benches/ota_loop.sp, benches/pd.sp,
benches/step_post.py, benches/wake.sp, benches/wake_post.py, cells/bias.cir, cells/bias.sch,
cells/ota_core.cir, cells/ota_core.sch, cells/ota_core.sym, requirements.txt, signoff/gensa.toml,
spice/gensa.spice, tests/test_measure.py. Each run is ``signoff sim scripts/crossings.toml BENCH
--corner CROSSING --samples 0 -j 1 --out build/crossings/CROSSING/BENCH``. The netlists, as signoff
reported them:

- Schematic of bias, clkgen, bootswitch, sampler, cmfb and 4 more
- Schematic of bias, clkgen, bootswitch, sampler, ota_core and 5 more
- Schematic of sg13g2_tiehi, sg13g2_tielo, bootswitch, bias, clkgen and 2 more
- Schematic of sg13g2_tiehi, sg13g2_tielo, bootswitch, bias, clkgen and 3 more

Every figure that a bench prints is listed. A limit is that of the specification, and its rows are
named in parentheses. Rows marked own are the project's own, set in the sign-off configuration
beside those of the specification. Mismatch samples are left out. A run that printed no figure is a
failure.

==================  ======  =====================  ================  ====================================================================  ===========================
Crossing            Bench   Figure                 Value             Limit                                                                 Outcome
==================  ======  =====================  ================  ====================================================================  ===========================
slow_cold_high      loop    boost_v                1.1101..1.1101    none                                                                  no row
slow_cold_high      loop    drop_before            7.5486e-09        none                                                                  no row
slow_cold_high      loop    drop_during            0.0035867         none                                                                  no row
slow_cold_high      loop    ron_tran_ohm           35.867            none                                                                  no row
slow_cold_high      loop    ron_op_ohm             36.02             none                                                                  no row
slow_cold_high      loop    vg_v                   0.069667          none                                                                  no row
slow_cold_high      loop    offset_v               1.7765e-10        none                                                                  no row
slow_cold_high      loop    outcm_v                0.65968           none                                                                  no row
slow_cold_high      loop    s_minus_n1_mv          21.041            none                                                                  no row
slow_cold_high      loop    first_stage_gain_db    33.857            none                                                                  no row
slow_cold_high      loop    first_stage_net_us     29.533            at least 10 uS (own: first_stage_margin_mismatch)                     met
slow_cold_high      loop    pair_vds_low_v         0.41721           none                                                                  no row
slow_cold_high      loop    dc_gain_low_db         57.075            none                                                                  no row
slow_cold_high      loop    pair_vds_high_v        0.46248           none                                                                  no row
slow_cold_high      loop    dc_gain_high_db        57.686            none                                                                  no row
slow_cold_high      loop    pm_deg                 97.6              at least 60 deg (phase_margin)                                        met
slow_cold_high      loop    unity_mhz              85.76             none                                                                  no row
slow_cold_high      loop    dc_gain_db             57.4              at least 50 dB (own: hold_loop_gain)                                  met
slow_cold_high      loop    cm_pm_deg              82.57             at least 45 deg (cm_phase_margin)                                     met
slow_cold_high      loop    cm_dc_sign             1                 none                                                                  no row
slow_cold_high      loop    cm_dc_gain_db          12.04             none                                                                  no row
slow_cold_high      loop    cm1_pm_deg             60.18             at least 45 deg (own: first_stage_cm_phase_margin)                    met
slow_cold_high      loop    cm1_unity_mhz          13.49             none                                                                  no row
slow_cold_high      loop    cm1_dc_sign            1                 none                                                                  no row
slow_cold_high      loop    cm1_dc_gain_db         36.26             none                                                                  no row
slow_cold_high      pd      c1_before              0.011016          none                                                                  no row
slow_cold_high      pd      c2_before              0.011016          none                                                                  no row
slow_cold_high      pd      c4_before              0.011022          none                                                                  no row
slow_cold_high      pd      c5_before              0.011022          none                                                                  no row
slow_cold_high      pd      c1_track               0.011044          none                                                                  no row
slow_cold_high      pd      c2_track               0.011044          none                                                                  no row
slow_cold_high      pd      c4_track               0.011049          none                                                                  no row
slow_cold_high      pd      c5_track               0.011049          none                                                                  no row
slow_cold_high      pd      c1_down                0.024833          none                                                                  no row
slow_cold_high      pd      c2_down                0.024833          none                                                                  no row
slow_cold_high      pd      c4_down                0.024883          none                                                                  no row
slow_cold_high      pd      c5_down                0.024883          none                                                                  no row
slow_cold_high      pd      cmfb_track_drift_mv    0.02731           none                                                                  no row
slow_cold_high      pd      cmfb_hold_error_mv     13.833            none                                                                  no row
slow_cold_high      pd      vctrl_track            0.649             none                                                                  no row
slow_cold_high      pd      vctrl_down             0.63511           none                                                                  no row
slow_cold_high      pd      keeper_error_mv        -13.897           none                                                                  no row
slow_cold_high      pd      supply_avg             -3.5382e-07       none                                                                  no row
slow_cold_high      pd      reference_avg          4.82e-13          none                                                                  no row
slow_cold_high      pd      idd_ua                 0.35382           at most 2 uA (pd_current)                                             met
slow_cold_high      pd      iref_na                0.000482          none                                                                  no row
slow_cold_high      step    settle_pct             0.02093           at most 0.1 % (settle)                                                met
slow_cold_high      step    settle_pct             0.02093           at most 0.05 % (settle_fine)                                          met (stretch)
slow_cold_high      step    output_cm_error_mv     0.4609            none                                                                  no row
slow_cold_high      step    output_cm_offset_mv    0.4609            at most 30 mV (own: output_common_mode, output_common_mode_mismatch)  met (signoff: not measured)
slow_cold_high      step    slewing_ns             8.445             none                                                                  no row
slow_cold_high      step    rc_vds_max_mv          119.4             none                                                                  no row
slow_cold_high      step    device_max_v           1.4877            none                                                                  no row
slow_cold_high      sample  error_pct              0.15808           at most 0.5 % (sample_tt, sample)                                     met
slow_cold_high      sample  zero_offset_mv         -0.0042173        none                                                                  no row
slow_cold_high      wake    ready_ns               338.95            at most 500 ns (wake_time)                                            met
slow_cold_high      wake    ready_error_pct        0.0022593         at most 0.1 % (wake_error)                                            met
slow_cold_high      wake    ramp_tracking_mv       279.85            none                                                                  no row
slow_cold_high      wake    ramp_tracking_late_mv  54.278            none                                                                  no row
slow_cold_high      wake    device_max_v           1.4789            none                                                                  no row
slow_cold_high      wake    ramp_excursion_mv      334.96            none                                                                  no row
slow_cold_high      wake    cmfb_wake_change_mv    20.697            none                                                                  no row
fast_hot_low        loop    boost_v                0.86205..0.86205  none                                                                  no row
fast_hot_low        loop    drop_before            4.5602e-08        none                                                                  no row
fast_hot_low        loop    drop_during            0.0057205         none                                                                  no row
fast_hot_low        loop    ron_tran_ohm           57.205            none                                                                  no row
fast_hot_low        loop    ron_op_ohm             59.382            none                                                                  no row
fast_hot_low        loop    vg_v                   0.084277          none                                                                  no row
fast_hot_low        loop    offset_v               3.7415e-14        none                                                                  no row
fast_hot_low        loop    outcm_v                0.53903           none                                                                  no row
fast_hot_low        loop    s_minus_n1_mv          17.297            none                                                                  no row
fast_hot_low        loop    first_stage_gain_db    29.175            none                                                                  no row
fast_hot_low        loop    first_stage_net_us     41.02             at least 10 uS (own: first_stage_margin_mismatch)                     met
fast_hot_low        loop    pair_vds_low_v         0.3513            none                                                                  no row
fast_hot_low        loop    dc_gain_low_db         50.111            none                                                                  no row
fast_hot_low        loop    pair_vds_high_v        0.39646           none                                                                  no row
fast_hot_low        loop    dc_gain_high_db        50.785            none                                                                  no row
fast_hot_low        loop    pm_deg                 81.92             at least 60 deg (phase_margin)                                        met
fast_hot_low        loop    unity_mhz              67.63             none                                                                  no row
fast_hot_low        loop    dc_gain_db             50.47             at least 50 dB (own: hold_loop_gain)                                  met
fast_hot_low        loop    cm_pm_deg              95.19             at least 45 deg (cm_phase_margin)                                     met
fast_hot_low        loop    cm_dc_sign             1                 none                                                                  no row
fast_hot_low        loop    cm_dc_gain_db          8.792             none                                                                  no row
fast_hot_low        loop    cm1_pm_deg             70.45             at least 45 deg (own: first_stage_cm_phase_margin)                    met
fast_hot_low        loop    cm1_unity_mhz          15.51             none                                                                  no row
fast_hot_low        loop    cm1_dc_sign            1                 none                                                                  no row
fast_hot_low        loop    cm1_dc_gain_db         26.48             none                                                                  no row
fast_hot_low        pd      c1_before              0.0099082         none                                                                  no row
fast_hot_low        pd      c2_before              0.0099082         none                                                                  no row
fast_hot_low        pd      c4_before              0.0099112         none                                                                  no row
fast_hot_low        pd      c5_before              0.0099112         none                                                                  no row
fast_hot_low        pd      c1_track               0.010026          none                                                                  no row
fast_hot_low        pd      c2_track               0.010026          none                                                                  no row
fast_hot_low        pd      c4_track               0.010029          none                                                                  no row
fast_hot_low        pd      c5_track               0.010029          none                                                                  no row
fast_hot_low        pd      c1_down                -0.010655         none                                                                  no row
fast_hot_low        pd      c2_down                -0.010655         none                                                                  no row
fast_hot_low        pd      c4_down                -0.010386         none                                                                  no row
fast_hot_low        pd      c5_down                -0.010386         none                                                                  no row
fast_hot_low        pd      cmfb_track_drift_mv    0.11805           none                                                                  no row
fast_hot_low        pd      cmfb_hold_error_mv     20.681            none                                                                  no row
fast_hot_low        pd      vctrl_track            0.52458           none                                                                  no row
fast_hot_low        pd      vctrl_down             0.55034           none                                                                  no row
fast_hot_low        pd      keeper_error_mv        25.759            none                                                                  no row
fast_hot_low        pd      supply_avg             -1.0432e-06       none                                                                  no row
fast_hot_low        pd      reference_avg          3.7425e-09        none                                                                  no row
fast_hot_low        pd      idd_ua                 1.047             at most 2 uA (pd_current)                                             met
fast_hot_low        pd      iref_na                3.7425            none                                                                  no row
fast_hot_low        step    settle_pct             0.0070819         at most 0.1 % (settle)                                                met
fast_hot_low        step    settle_pct             0.0070819         at most 0.05 % (settle_fine)                                          met (stretch)
fast_hot_low        step    output_cm_error_mv     -15.17            none                                                                  no row
fast_hot_low        step    output_cm_offset_mv    15.17             at most 30 mV (own: output_common_mode, output_common_mode_mismatch)  met
fast_hot_low        step    slewing_ns             7.997             none                                                                  no row
fast_hot_low        step    rc_vds_max_mv          95.06             none                                                                  no row
fast_hot_low        step    device_max_v           1.1392            none                                                                  no row
fast_hot_low        sample  error_pct              0.33853           at most 0.5 % (sample_tt, sample)                                     met
fast_hot_low        sample  zero_offset_mv         -0.0082512        none                                                                  no row
fast_hot_low        wake    ready_ns               338.94            at most 500 ns (wake_time)                                            met
fast_hot_low        wake    ready_error_pct        0.0021433         at most 0.1 % (wake_error)                                            met
fast_hot_low        wake    ramp_tracking_mv       222.58            none                                                                  no row
fast_hot_low        wake    ramp_tracking_late_mv  21.952            none                                                                  no row
fast_hot_low        wake    device_max_v           1.1297            none                                                                  no row
fast_hot_low        wake    ramp_excursion_mv      259.04            none                                                                  no row
fast_hot_low        wake    cmfb_wake_change_mv    8.9825            none                                                                  no row
slow_fast_passives  loop    boost_v                0.88384..0.88384  none                                                                  no row
slow_fast_passives  loop    drop_before            3.1755e-08        none                                                                  no row
slow_fast_passives  loop    drop_during            0.0069173         none                                                                  no row
slow_fast_passives  loop    ron_tran_ohm           69.173            none                                                                  no row
slow_fast_passives  loop    ron_op_ohm             70.018            none                                                                  no row
slow_fast_passives  loop    vg_v                   0.089509          none                                                                  no row
slow_fast_passives  loop    offset_v               -2.2371e-12       none                                                                  no row
slow_fast_passives  loop    outcm_v                0.53883           none                                                                  no row
slow_fast_passives  loop    s_minus_n1_mv          20.044            none                                                                  no row
slow_fast_passives  loop    first_stage_gain_db    28.892            none                                                                  no row
slow_fast_passives  loop    first_stage_net_us     38.571            at least 10 uS (own: first_stage_margin_mismatch)                     met
slow_fast_passives  loop    pair_vds_low_v         0.3465            none                                                                  no row
slow_fast_passives  loop    dc_gain_low_db         49.883            none                                                                  no row
slow_fast_passives  loop    pair_vds_high_v        0.39165           none                                                                  no row
slow_fast_passives  loop    dc_gain_high_db        50.543            none                                                                  no row
slow_fast_passives  loop    pm_deg                 84.55             at least 60 deg (phase_margin)                                        met
slow_fast_passives  loop    unity_mhz              63.26             none                                                                  no row
slow_fast_passives  loop    dc_gain_db             50.24             at least 50 dB (own: hold_loop_gain)                                  met
slow_fast_passives  loop    cm_pm_deg              95.93             at least 45 deg (cm_phase_margin)                                     met
slow_fast_passives  loop    cm_dc_sign             1                 none                                                                  no row
slow_fast_passives  loop    cm_dc_gain_db          9.791             none                                                                  no row
slow_fast_passives  loop    cm1_pm_deg             72.27             at least 45 deg (own: first_stage_cm_phase_margin)                    met
slow_fast_passives  loop    cm1_unity_mhz          15.27             none                                                                  no row
slow_fast_passives  loop    cm1_dc_sign            1                 none                                                                  no row
slow_fast_passives  loop    cm1_dc_gain_db         41.39             none                                                                  no row
slow_fast_passives  pd      c1_before              0.10442           none                                                                  no row
slow_fast_passives  pd      c2_before              0.10442           none                                                                  no row
slow_fast_passives  pd      c4_before              0.10442           none                                                                  no row
slow_fast_passives  pd      c5_before              0.10442           none                                                                  no row
slow_fast_passives  pd      c1_track               0.10467           none                                                                  no row
slow_fast_passives  pd      c2_track               0.10467           none                                                                  no row
slow_fast_passives  pd      c4_track               0.10467           none                                                                  no row
slow_fast_passives  pd      c5_track               0.10467           none                                                                  no row
slow_fast_passives  pd      c1_down                0.094861          none                                                                  no row
slow_fast_passives  pd      c2_down                0.094861          none                                                                  no row
slow_fast_passives  pd      c4_down                0.095046          none                                                                  no row
slow_fast_passives  pd      c5_down                0.095046          none                                                                  no row
slow_fast_passives  pd      cmfb_track_drift_mv    0.2455            none                                                                  no row
slow_fast_passives  pd      cmfb_hold_error_mv     9.8066            none                                                                  no row
slow_fast_passives  pd      vctrl_track            0.43524           none                                                                  no row
slow_fast_passives  pd      vctrl_down             0.44494           none                                                                  no row
slow_fast_passives  pd      keeper_error_mv        9.6921            none                                                                  no row
slow_fast_passives  pd      supply_avg             -3.0206e-07       none                                                                  no row
slow_fast_passives  pd      reference_avg          7.5072e-11        none                                                                  no row
slow_fast_passives  pd      idd_ua                 0.30214           at most 2 uA (pd_current)                                             met
slow_fast_passives  pd      iref_na                0.075072          none                                                                  no row
slow_fast_passives  step    settle_pct             0.017722          at most 0.1 % (settle)                                                met
slow_fast_passives  step    settle_pct             0.017722          at most 0.05 % (settle_fine)                                          met (stretch)
slow_fast_passives  step    output_cm_error_mv     -16.97            none                                                                  no row
slow_fast_passives  step    output_cm_offset_mv    16.97             at most 30 mV (own: output_common_mode, output_common_mode_mismatch)  met
slow_fast_passives  step    slewing_ns             9.441             none                                                                  no row
slow_fast_passives  step    rc_vds_max_mv          105.2             none                                                                  no row
slow_fast_passives  step    device_max_v           1.1985            none                                                                  no row
slow_fast_passives  sample  error_pct              0.35507           at most 0.5 % (sample_tt, sample)                                     met
slow_fast_passives  sample  zero_offset_mv         -0.01112          none                                                                  no row
slow_fast_passives  wake    ready_ns               338.95            at most 500 ns (wake_time)                                            met
slow_fast_passives  wake    ready_error_pct        0.0059665         at most 0.1 % (wake_error)                                            met
slow_fast_passives  wake    ramp_tracking_mv       197.01            none                                                                  no row
slow_fast_passives  wake    ramp_tracking_late_mv  60.727            none                                                                  no row
slow_fast_passives  wake    device_max_v           1.1915            none                                                                  no row
slow_fast_passives  wake    ramp_excursion_mv      203.1             none                                                                  no row
slow_fast_passives  wake    cmfb_wake_change_mv    13.234            none                                                                  no row
fast_slow_passives  loop    (none)                                   every row of the bench                                                failed, no figure printed
fast_slow_passives  pd      c1_before              -0.075422         none                                                                  no row
fast_slow_passives  pd      c2_before              -0.075422         none                                                                  no row
fast_slow_passives  pd      c4_before              -0.075413         none                                                                  no row
fast_slow_passives  pd      c5_before              -0.075413         none                                                                  no row
fast_slow_passives  pd      c1_track               -0.075424         none                                                                  no row
fast_slow_passives  pd      c2_track               -0.075424         none                                                                  no row
fast_slow_passives  pd      c4_track               -0.075415         none                                                                  no row
fast_slow_passives  pd      c5_track               -0.075415         none                                                                  no row
fast_slow_passives  pd      c1_down                -0.091469         none                                                                  no row
fast_slow_passives  pd      c2_down                -0.091469         none                                                                  no row
fast_slow_passives  pd      c4_down                -0.091427         none                                                                  no row
fast_slow_passives  pd      c5_down                -0.091427         none                                                                  no row
fast_slow_passives  pd      cmfb_track_drift_mv    0.00199           none                                                                  no row
fast_slow_passives  pd      cmfb_hold_error_mv     16.045            none                                                                  no row
fast_slow_passives  pd      vctrl_track            0.73334           none                                                                  no row
fast_slow_passives  pd      vctrl_down             0.75141           none                                                                  no row
fast_slow_passives  pd      keeper_error_mv        18.073            none                                                                  no row
fast_slow_passives  pd      supply_avg             -4.6415e-07       none                                                                  no row
fast_slow_passives  pd      reference_avg          1.964e-11         none                                                                  no row
fast_slow_passives  pd      idd_ua                 0.46417           at most 2 uA (pd_current)                                             met
fast_slow_passives  pd      iref_na                0.01964           none                                                                  no row
fast_slow_passives  step    settle_pct             0.016445          at most 0.1 % (settle)                                                met
fast_slow_passives  step    settle_pct             0.016445          at most 0.05 % (settle_fine)                                          met (stretch)
fast_slow_passives  step    output_cm_error_mv     2.227             none                                                                  no row
fast_slow_passives  step    output_cm_offset_mv    2.227             at most 30 mV (own: output_common_mode, output_common_mode_mismatch)  met
fast_slow_passives  step    slewing_ns             7.404             none                                                                  no row
fast_slow_passives  step    rc_vds_max_mv          105.3             none                                                                  no row
fast_slow_passives  step    device_max_v           1.4048            none                                                                  no row
fast_slow_passives  sample  error_pct              0.134             at most 0.5 % (sample_tt, sample)                                     met
fast_slow_passives  sample  zero_offset_mv         -0.0041859        none                                                                  no row
fast_slow_passives  wake    ready_ns               338.93            at most 500 ns (wake_time)                                            met
fast_slow_passives  wake    ready_error_pct        0.0013381         at most 0.1 % (wake_error)                                            met
fast_slow_passives  wake    ramp_tracking_mv       287.77            none                                                                  no row
fast_slow_passives  wake    ramp_tracking_late_mv  96.394            none                                                                  no row
fast_slow_passives  wake    device_max_v           1.4034            none                                                                  no row
fast_slow_passives  wake    ramp_excursion_mv      313.54            none                                                                  no row
fast_slow_passives  wake    cmfb_wake_change_mv    14.626            none                                                                  no row
==================  ======  =====================  ================  ====================================================================  ===========================

Missed or failed
----------------

- fast_slow_passives, loop, (none): no value against every row of the bench, failed, no figure printed

Remarks of signoff
------------------

Lines of the signoff output that report a row not met or an error, as printed:

- slow_cold_high, step: ``row output_common_mode, not measured: output_cm_offset_mv is 0.4609 against at most 30 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["output_cm_offset_mv"]``
- fast_slow_passives, loop: ``loop fast_slow_passives: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 7 more; see build/crossings/fast_slow_passives/loop/spec/loop/fast_slow_passives/run.log``
- fast_slow_passives, loop: ``row phase_margin, not measured: 1 of 1 runs gave no value: at fast_slow_passives, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 7 more; see build/crossings/fast_slow_passives/loop/spec/loop/fast_slow_passives/run.log``
- fast_slow_passives, loop: ``row cm_phase_margin, not measured: 1 of 1 runs gave no value: at fast_slow_passives, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 7 more; see build/crossings/fast_slow_passives/loop/spec/loop/fast_slow_passives/run.log``
- fast_slow_passives, loop: ``row first_stage_cm_phase_margin, not measured: 1 of 1 runs gave no value: at fast_slow_passives, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 7 more; see build/crossings/fast_slow_passives/loop/spec/loop/fast_slow_passives/run.log``
- fast_slow_passives, loop: ``row hold_loop_gain, not measured: 1 of 1 runs gave no value: at fast_slow_passives, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 7 more; see build/crossings/fast_slow_passives/loop/spec/loop/fast_slow_passives/run.log``
- fast_slow_passives, loop: exit 1, last line ``Not a sign-off. Schematic of sg13g2_tiehi, sg13g2_tielo, bootswitch, bias, clkgen and 2 more; runs in build/crossings/fast_slow_passives/loop/spec``
