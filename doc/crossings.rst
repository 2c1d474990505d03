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

Made by ``python3 scripts/crossings.py -j 2`` on commit 8da74a2 with uncommitted changes to
scripts/plot_wake.py, signoff/gensa.toml. Each run is ``signoff sim scripts/crossings.toml BENCH
--corner CROSSING --samples 0 -j 1 --out build/crossings/CROSSING/BENCH``. The netlists, as signoff
reported them:

- Schematic of bias, clkgen, bootswitch, sampler, cmfb and 4 more
- Schematic of sg13g2_tiehi, sg13g2_tielo, bootswitch, bias, clkgen and 5 more

Every figure that a bench prints is listed. A limit is that of the specification, and its rows are
named in parentheses. Rows marked own are the project's own, set in the sign-off configuration
beside those of the specification. Mismatch samples are left out. A run that printed no figure is a
failure.

==================  ======  ======================  ================  =========================================================================  =============
Crossing            Bench   Figure                  Value             Limit                                                                      Outcome
==================  ======  ======================  ================  =========================================================================  =============
slow_cold_high      loop    boost_v                 1.1101..1.1101    none                                                                       no row
slow_cold_high      loop    drop_before             7.5484e-09        none                                                                       no row
slow_cold_high      loop    drop_during             0.0035867         none                                                                       no row
slow_cold_high      loop    ota_tran_a              0.00097909        none                                                                       no row
slow_cold_high      loop    ctrl_tran_v             0.64626           none                                                                       no row
slow_cold_high      loop    ph2_end                 1.32              none                                                                       no row
slow_cold_high      loop    ron_tran_ohm            35.867            none                                                                       no row
slow_cold_high      loop    ron_op_ohm              36.019            none                                                                       no row
slow_cold_high      loop    vg_v                    0.069667          none                                                                       no row
slow_cold_high      loop    offset_v                1.021e-10         none                                                                       no row
slow_cold_high      loop    outcm_v                 0.65968           none                                                                       no row
slow_cold_high      loop    s_minus_n1_mv           21.041            none                                                                       no row
slow_cold_high      loop    ota_op_ua               979.27            none                                                                       no row
slow_cold_high      loop    ota_tran_ua             979.09            none                                                                       no row
slow_cold_high      loop    ctrl_op_v               0.64585           none                                                                       no row
slow_cold_high      loop    first_stage_gain_db     33.861            none                                                                       no row
slow_cold_high      loop    first_stage_net_us      29.519            none                                                                       no row
slow_cold_high      loop    pair_vds_v              0.43984           none                                                                       no row
slow_cold_high      loop    ota_current_change_pct  0.0178            none                                                                       no row
slow_cold_high      loop    ctrl_change_mv          -0.407            none                                                                       no row
slow_cold_high      loop    pm_deg                  94.42             at least 60 deg (phase_margin)                                             met
slow_cold_high      loop    unity_mhz               84.52             none                                                                       no row
slow_cold_high      loop    dc_gain_db              57.38             at least 50 dB (own: hold_loop_gain)                                       met
slow_cold_high      loop    cm_pm_deg               77.95             at least 45 deg (cm_phase_margin)                                          met
slow_cold_high      loop    cm_dc_sign              1                 none                                                                       no row
slow_cold_high      loop    cm_dc_gain_db           15.53             none                                                                       no row
slow_cold_high      loop    cm1_pm_deg              57.31             at least 45 deg (own: first_stage_cm_phase_margin)                         met
slow_cold_high      loop    cm1_unity_mhz           14.4              none                                                                       no row
slow_cold_high      loop    cm1_dc_sign             1                 none                                                                       no row
slow_cold_high      loop    cm1_dc_gain_db          30.78             none                                                                       no row
slow_cold_high      pd      c1_before               0.010865          none                                                                       no row
slow_cold_high      pd      c2_before               0.010865          none                                                                       no row
slow_cold_high      pd      c4_before               0.01087           none                                                                       no row
slow_cold_high      pd      c5_before               0.01087           none                                                                       no row
slow_cold_high      pd      c1_track                0.01092           none                                                                       no row
slow_cold_high      pd      c2_track                0.01092           none                                                                       no row
slow_cold_high      pd      c4_track                0.010926          none                                                                       no row
slow_cold_high      pd      c5_track                0.010926          none                                                                       no row
slow_cold_high      pd      c1_down                 0.024827          none                                                                       no row
slow_cold_high      pd      c2_down                 0.024827          none                                                                       no row
slow_cold_high      pd      c4_down                 0.024878          none                                                                       no row
slow_cold_high      pd      c5_down                 0.024878          none                                                                       no row
slow_cold_high      pd      cmfb_track_drift_mv     0.05595           none                                                                       no row
slow_cold_high      pd      cmfb_hold_error_mv      13.951            none                                                                       no row
slow_cold_high      pd      vctrl_track             0.649             none                                                                       no row
slow_cold_high      pd      vctrl_down              0.63511           none                                                                       no row
slow_cold_high      pd      keeper_error_mv         -13.892           none                                                                       no row
slow_cold_high      pd      supply_avg              -3.5472e-07       none                                                                       no row
slow_cold_high      pd      reference_avg           4.82e-13          none                                                                       no row
slow_cold_high      pd      idd_ua                  0.35472           at most 2 uA (pd_current)                                                  met
slow_cold_high      pd      iref_na                 0.000482          none                                                                       no row
slow_cold_high      step    settle_pct              0.028195          at most 0.1 % (settle)                                                     met
slow_cold_high      step    settle_pct              0.028195          at most 0.05 % (settle_fine)                                               met (stretch)
slow_cold_high      step    output_cm_error_mv      0.7627            none                                                                       no row
slow_cold_high      step    output_cm_offset_mv     0.7627            at most 30 mV (own: output_common_mode, output_common_mode_mismatch)       met
slow_cold_high      step    slewing_ns              8.434             none                                                                       no row
slow_cold_high      step    rc_vds_max_mv           114.9             none                                                                       no row
slow_cold_high      step    m3_forward_mv           327.5             none                                                                       no row
slow_cold_high      step    m3_junction_charge_fc   7.46e-11          none                                                                       no row
slow_cold_high      step    device_max_v            1.4877            none                                                                       no row
slow_cold_high      sample  error_pct               0.16136           at most 0.5 % (own: sample_fast_hot_low_supply, sample_input_common_mode)  met
slow_cold_high      sample  error_pct               0.16136           at most 0.5 % (sample_tt, sample)                                          met
slow_cold_high      sample  zero_offset_mv          -0.0042169        none                                                                       no row
slow_cold_high      sample  pair_vds_min_v          0.4273            none                                                                       no row
slow_cold_high      wake    ready_ns                338.95            at most 500 ns (wake_time)                                                 met
slow_cold_high      wake    ready_error_pct         0.0014988         at most 0.1 % (wake_error)                                                 met
slow_cold_high      wake    ramp_tracking_mv        289.4             none                                                                       no row
slow_cold_high      wake    ramp_tracking_late_mv   55.606            none                                                                       no row
slow_cold_high      wake    device_max_v            1.4783            none                                                                       no row
slow_cold_high      wake    ramp_excursion_mv       330.25            none                                                                       no row
slow_cold_high      wake    cmfb_wake_change_mv     17.526            none                                                                       no row
fast_hot_low        loop    boost_v                 0.86221..0.86221  none                                                                       no row
fast_hot_low        loop    drop_before             4.5488e-08        none                                                                       no row
fast_hot_low        loop    drop_during             0.0057187         none                                                                       no row
fast_hot_low        loop    ota_tran_a              0.0010375         none                                                                       no row
fast_hot_low        loop    ctrl_tran_v             0.51708..0.51708  none                                                                       no row
fast_hot_low        loop    ph2_end                 1.08              none                                                                       no row
fast_hot_low        loop    ron_tran_ohm            57.186            none                                                                       no row
fast_hot_low        loop    ron_op_ohm              59.36             none                                                                       no row
fast_hot_low        loop    vg_v                    0.084277          none                                                                       no row
fast_hot_low        loop    offset_v                -1.2158e-10       none                                                                       no row
fast_hot_low        loop    outcm_v                 0.53903           none                                                                       no row
fast_hot_low        loop    s_minus_n1_mv           17.298            none                                                                       no row
fast_hot_low        loop    ota_op_ua               1040.5            none                                                                       no row
fast_hot_low        loop    ota_tran_ua             1037.5            none                                                                       no row
fast_hot_low        loop    ctrl_op_v               0.5149            none                                                                       no row
fast_hot_low        loop    first_stage_gain_db     29.175            none                                                                       no row
fast_hot_low        loop    first_stage_net_us      41.02             none                                                                       no row
fast_hot_low        loop    pair_vds_v              0.37387           none                                                                       no row
fast_hot_low        loop    ota_current_change_pct  0.288             none                                                                       no row
fast_hot_low        loop    ctrl_change_mv          -2.18             none                                                                       no row
fast_hot_low        loop    pm_deg                  80.66             at least 60 deg (phase_margin)                                             met
fast_hot_low        loop    unity_mhz               67.01             none                                                                       no row
fast_hot_low        loop    dc_gain_db              50.47             at least 50 dB (own: hold_loop_gain)                                       met
fast_hot_low        loop    cm_pm_deg               86.9              at least 45 deg (cm_phase_margin)                                          met
fast_hot_low        loop    cm_dc_sign              1                 none                                                                       no row
fast_hot_low        loop    cm_dc_gain_db           12.45             none                                                                       no row
fast_hot_low        loop    cm1_pm_deg              69.53             at least 45 deg (own: first_stage_cm_phase_margin)                         met
fast_hot_low        loop    cm1_unity_mhz           17.27             none                                                                       no row
fast_hot_low        loop    cm1_dc_sign             1                 none                                                                       no row
fast_hot_low        loop    cm1_dc_gain_db          24.27             none                                                                       no row
fast_hot_low        pd      c1_before               0.012215          none                                                                       no row
fast_hot_low        pd      c2_before               0.012215          none                                                                       no row
fast_hot_low        pd      c4_before               0.012217          none                                                                       no row
fast_hot_low        pd      c5_before               0.012217          none                                                                       no row
fast_hot_low        pd      c1_track                0.012362          none                                                                       no row
fast_hot_low        pd      c2_track                0.012362          none                                                                       no row
fast_hot_low        pd      c4_track                0.012364          none                                                                       no row
fast_hot_low        pd      c5_track                0.012364          none                                                                       no row
fast_hot_low        pd      c1_down                 -0.010776         none                                                                       no row
fast_hot_low        pd      c2_down                 -0.010776         none                                                                       no row
fast_hot_low        pd      c4_down                 -0.010508         none                                                                       no row
fast_hot_low        pd      c5_down                 -0.010508         none                                                                       no row
fast_hot_low        pd      cmfb_track_drift_mv     0.14672           none                                                                       no row
fast_hot_low        pd      cmfb_hold_error_mv      23.138            none                                                                       no row
fast_hot_low        pd      vctrl_track             0.52458           none                                                                       no row
fast_hot_low        pd      vctrl_down              0.55046           none                                                                       no row
fast_hot_low        pd      keeper_error_mv         25.883            none                                                                       no row
fast_hot_low        pd      supply_avg              -9.3298e-07       none                                                                       no row
fast_hot_low        pd      reference_avg           3.7425e-09        none                                                                       no row
fast_hot_low        pd      idd_ua                  0.93672           at most 2 uA (pd_current)                                                  met
fast_hot_low        pd      iref_na                 3.7425            none                                                                       no row
fast_hot_low        step    settle_pct              0.0058061         at most 0.1 % (settle)                                                     met
fast_hot_low        step    settle_pct              0.0058061         at most 0.05 % (settle_fine)                                               met (stretch)
fast_hot_low        step    output_cm_error_mv      -13.66            none                                                                       no row
fast_hot_low        step    output_cm_offset_mv     13.66             at most 30 mV (own: output_common_mode, output_common_mode_mismatch)       met
fast_hot_low        step    slewing_ns              7.983             none                                                                       no row
fast_hot_low        step    rc_vds_max_mv           97.29             none                                                                       no row
fast_hot_low        step    m3_forward_mv           278.9             none                                                                       no row
fast_hot_low        step    m3_junction_charge_fc   1.92e-05          none                                                                       no row
fast_hot_low        step    device_max_v            1.1393            none                                                                       no row
fast_hot_low        sample  error_pct               0.33565           at most 0.5 % (own: sample_fast_hot_low_supply, sample_input_common_mode)  met
fast_hot_low        sample  error_pct               0.33565           at most 0.5 % (sample_tt, sample)                                          met
fast_hot_low        sample  zero_offset_mv          -0.007779         none                                                                       no row
fast_hot_low        sample  pair_vds_min_v          0.3423            none                                                                       no row
fast_hot_low        wake    ready_ns                338.94            at most 500 ns (wake_time)                                                 met
fast_hot_low        wake    ready_error_pct         0.0020134         at most 0.1 % (wake_error)                                                 met
fast_hot_low        wake    ramp_tracking_mv        229.88            none                                                                       no row
fast_hot_low        wake    ramp_tracking_late_mv   21.949            none                                                                       no row
fast_hot_low        wake    device_max_v            1.1297            none                                                                       no row
fast_hot_low        wake    ramp_excursion_mv       264.37            none                                                                       no row
fast_hot_low        wake    cmfb_wake_change_mv     14.418            none                                                                       no row
slow_fast_passives  loop    boost_v                 0.88384..0.88384  none                                                                       no row
slow_fast_passives  loop    drop_before             3.1653e-08        none                                                                       no row
slow_fast_passives  loop    drop_during             0.0069173         none                                                                       no row
slow_fast_passives  loop    ota_tran_a              0.00089269        none                                                                       no row
slow_fast_passives  loop    ctrl_tran_v             0.42592..0.42593  none                                                                       no row
slow_fast_passives  loop    ph2_end                 1.08              none                                                                       no row
slow_fast_passives  loop    ron_tran_ohm            69.172            none                                                                       no row
slow_fast_passives  loop    ron_op_ohm              70.015            none                                                                       no row
slow_fast_passives  loop    vg_v                    0.089509          none                                                                       no row
slow_fast_passives  loop    offset_v                1.2631e-10        none                                                                       no row
slow_fast_passives  loop    outcm_v                 0.53883           none                                                                       no row
slow_fast_passives  loop    s_minus_n1_mv           20.044            none                                                                       no row
slow_fast_passives  loop    ota_op_ua               894.34            none                                                                       no row
slow_fast_passives  loop    ota_tran_ua             892.7             none                                                                       no row
slow_fast_passives  loop    ctrl_op_v               0.42354           none                                                                       no row
slow_fast_passives  loop    first_stage_gain_db     28.892            none                                                                       no row
slow_fast_passives  loop    first_stage_net_us      38.571            none                                                                       no row
slow_fast_passives  loop    pair_vds_v              0.36906           none                                                                       no row
slow_fast_passives  loop    ota_current_change_pct  0.184             none                                                                       no row
slow_fast_passives  loop    ctrl_change_mv          -2.38             none                                                                       no row
slow_fast_passives  loop    pm_deg                  83.22             at least 60 deg (phase_margin)                                             met
slow_fast_passives  loop    unity_mhz               62.62             none                                                                       no row
slow_fast_passives  loop    dc_gain_db              50.24             at least 50 dB (own: hold_loop_gain)                                       met
slow_fast_passives  loop    cm_pm_deg               88.62             at least 45 deg (cm_phase_margin)                                          met
slow_fast_passives  loop    cm_dc_sign              1                 none                                                                       no row
slow_fast_passives  loop    cm_dc_gain_db           13.44             none                                                                       no row
slow_fast_passives  loop    cm1_pm_deg              71.68             at least 45 deg (own: first_stage_cm_phase_margin)                         met
slow_fast_passives  loop    cm1_unity_mhz           16.96             none                                                                       no row
slow_fast_passives  loop    cm1_dc_sign             1                 none                                                                       no row
slow_fast_passives  loop    cm1_dc_gain_db          31.52             none                                                                       no row
slow_fast_passives  pd      c1_before               0.10383           none                                                                       no row
slow_fast_passives  pd      c2_before               0.10383           none                                                                       no row
slow_fast_passives  pd      c4_before               0.10383           none                                                                       no row
slow_fast_passives  pd      c5_before               0.10383           none                                                                       no row
slow_fast_passives  pd      c1_track                0.1041            none                                                                       no row
slow_fast_passives  pd      c2_track                0.1041            none                                                                       no row
slow_fast_passives  pd      c4_track                0.10409           none                                                                       no row
slow_fast_passives  pd      c5_track                0.10409           none                                                                       no row
slow_fast_passives  pd      c1_down                 0.094833          none                                                                       no row
slow_fast_passives  pd      c2_down                 0.094833          none                                                                       no row
slow_fast_passives  pd      c4_down                 0.095018          none                                                                       no row
slow_fast_passives  pd      c5_down                 0.095018          none                                                                       no row
slow_fast_passives  pd      cmfb_track_drift_mv     0.266             none                                                                       no row
slow_fast_passives  pd      cmfb_hold_error_mv      9.2634            none                                                                       no row
slow_fast_passives  pd      vctrl_track             0.43524           none                                                                       no row
slow_fast_passives  pd      vctrl_down              0.44496           none                                                                       no row
slow_fast_passives  pd      keeper_error_mv         9.72              none                                                                       no row
slow_fast_passives  pd      supply_avg              -2.9262e-07       none                                                                       no row
slow_fast_passives  pd      reference_avg           7.5072e-11        none                                                                       no row
slow_fast_passives  pd      idd_ua                  0.2927            at most 2 uA (pd_current)                                                  met
slow_fast_passives  pd      iref_na                 0.075072          none                                                                       no row
slow_fast_passives  step    settle_pct              0.016037          at most 0.1 % (settle)                                                     met
slow_fast_passives  step    settle_pct              0.016037          at most 0.05 % (settle_fine)                                               met (stretch)
slow_fast_passives  step    output_cm_error_mv      -16.52            none                                                                       no row
slow_fast_passives  step    output_cm_offset_mv     16.52             at most 30 mV (own: output_common_mode, output_common_mode_mismatch)       met
slow_fast_passives  step    slewing_ns              9.419             none                                                                       no row
slow_fast_passives  step    rc_vds_max_mv           107.6             none                                                                       no row
slow_fast_passives  step    m3_forward_mv           286.5             none                                                                       no row
slow_fast_passives  step    m3_junction_charge_fc   3.42e-05          none                                                                       no row
slow_fast_passives  step    device_max_v            1.199             none                                                                       no row
slow_fast_passives  sample  error_pct               0.35248           at most 0.5 % (own: sample_fast_hot_low_supply, sample_input_common_mode)  met
slow_fast_passives  sample  error_pct               0.35248           at most 0.5 % (sample_tt, sample)                                          met
slow_fast_passives  sample  zero_offset_mv          -0.011107         none                                                                       no row
slow_fast_passives  sample  pair_vds_min_v          0.3327            none                                                                       no row
slow_fast_passives  wake    ready_ns                338.95            at most 500 ns (wake_time)                                                 met
slow_fast_passives  wake    ready_error_pct         0.0052257         at most 0.1 % (wake_error)                                                 met
slow_fast_passives  wake    ramp_tracking_mv        204.86            none                                                                       no row
slow_fast_passives  wake    ramp_tracking_late_mv   60.748            none                                                                       no row
slow_fast_passives  wake    device_max_v            1.1917            none                                                                       no row
slow_fast_passives  wake    ramp_excursion_mv       209.78            none                                                                       no row
slow_fast_passives  wake    cmfb_wake_change_mv     7.444             none                                                                       no row
fast_slow_passives  loop    boost_v                 1.0933..1.0933    none                                                                       no row
fast_slow_passives  loop    drop_before             -1.9171e-09       none                                                                       no row
fast_slow_passives  loop    drop_during             0.003295          none                                                                       no row
fast_slow_passives  loop    ota_tran_a              0.0011472         none                                                                       no row
fast_slow_passives  loop    ctrl_tran_v             0.73215..0.73215  none                                                                       no row
fast_slow_passives  loop    ph2_end                 1.32              none                                                                       no row
fast_slow_passives  loop    ron_tran_ohm            32.95             none                                                                       no row
fast_slow_passives  loop    ron_op_ohm              33.106            none                                                                       no row
fast_slow_passives  loop    vg_v                    0.062295          none                                                                       no row
fast_slow_passives  loop    offset_v                -2.7306e-10       none                                                                       no row
fast_slow_passives  loop    outcm_v                 0.65986           none                                                                       no row
fast_slow_passives  loop    s_minus_n1_mv           19.08             none                                                                       no row
fast_slow_passives  loop    ota_op_ua               1147.3            none                                                                       no row
fast_slow_passives  loop    ota_tran_ua             1147.2            none                                                                       no row
fast_slow_passives  loop    ctrl_op_v               0.73193           none                                                                       no row
fast_slow_passives  loop    first_stage_gain_db     35.66             none                                                                       no row
fast_slow_passives  loop    first_stage_net_us      26.027            none                                                                       no row
fast_slow_passives  loop    pair_vds_v              0.44695           none                                                                       no row
fast_slow_passives  loop    ota_current_change_pct  0.0118            none                                                                       no row
fast_slow_passives  loop    ctrl_change_mv          -0.218            none                                                                       no row
fast_slow_passives  loop    pm_deg                  90.86             at least 60 deg (phase_margin)                                             met
fast_slow_passives  loop    unity_mhz               84.96             none                                                                       no row
fast_slow_passives  loop    dc_gain_db              58.62             at least 50 dB (own: hold_loop_gain)                                       met
fast_slow_passives  loop    cm_pm_deg               75.35             at least 45 deg (cm_phase_margin)                                          met
fast_slow_passives  loop    cm_dc_sign              1                 none                                                                       no row
fast_slow_passives  loop    cm_dc_gain_db           14.68             none                                                                       no row
fast_slow_passives  loop    cm1_pm_deg              55.17             at least 45 deg (own: first_stage_cm_phase_margin)                         met
fast_slow_passives  loop    cm1_unity_mhz           14.54             none                                                                       no row
fast_slow_passives  loop    cm1_dc_sign             1                 none                                                                       no row
fast_slow_passives  loop    cm1_dc_gain_db          26.37             none                                                                       no row
fast_slow_passives  pd      c1_before               -0.074456         none                                                                       no row
fast_slow_passives  pd      c2_before               -0.074456         none                                                                       no row
fast_slow_passives  pd      c4_before               -0.074447         none                                                                       no row
fast_slow_passives  pd      c5_before               -0.074447         none                                                                       no row
fast_slow_passives  pd      c1_track                -0.074449         none                                                                       no row
fast_slow_passives  pd      c2_track                -0.074449         none                                                                       no row
fast_slow_passives  pd      c4_track                -0.074441         none                                                                       no row
fast_slow_passives  pd      c5_track                -0.074441         none                                                                       no row
fast_slow_passives  pd      c1_down                 -0.091476         none                                                                       no row
fast_slow_passives  pd      c2_down                 -0.091476         none                                                                       no row
fast_slow_passives  pd      c4_down                 -0.091434         none                                                                       no row
fast_slow_passives  pd      c5_down                 -0.091434         none                                                                       no row
fast_slow_passives  pd      cmfb_track_drift_mv     0.00618           none                                                                       no row
fast_slow_passives  pd      cmfb_hold_error_mv      17.026            none                                                                       no row
fast_slow_passives  pd      vctrl_track             0.73334           none                                                                       no row
fast_slow_passives  pd      vctrl_down              0.75142           none                                                                       no row
fast_slow_passives  pd      keeper_error_mv         18.079            none                                                                       no row
fast_slow_passives  pd      supply_avg              -4.641e-07        none                                                                       no row
fast_slow_passives  pd      reference_avg           1.832e-11         none                                                                       no row
fast_slow_passives  pd      idd_ua                  0.46412           at most 2 uA (pd_current)                                                  met
fast_slow_passives  pd      iref_na                 0.01832           none                                                                       no row
fast_slow_passives  step    settle_pct              0.01741           at most 0.1 % (settle)                                                     met
fast_slow_passives  step    settle_pct              0.01741           at most 0.05 % (settle_fine)                                               met (stretch)
fast_slow_passives  step    output_cm_error_mv      2.145             none                                                                       no row
fast_slow_passives  step    output_cm_offset_mv     2.145             at most 30 mV (own: output_common_mode, output_common_mode_mismatch)       met
fast_slow_passives  step    slewing_ns              7.386             none                                                                       no row
fast_slow_passives  step    rc_vds_max_mv           102.2             none                                                                       no row
fast_slow_passives  step    m3_forward_mv           316.9             none                                                                       no row
fast_slow_passives  step    m3_junction_charge_fc   4.14e-11          none                                                                       no row
fast_slow_passives  step    device_max_v            1.4061            none                                                                       no row
fast_slow_passives  sample  error_pct               0.13612           at most 0.5 % (own: sample_fast_hot_low_supply, sample_input_common_mode)  met
fast_slow_passives  sample  error_pct               0.13612           at most 0.5 % (sample_tt, sample)                                          met
fast_slow_passives  sample  zero_offset_mv          -0.0039398        none                                                                       no row
fast_slow_passives  sample  pair_vds_min_v          0.4369            none                                                                       no row
fast_slow_passives  wake    ready_ns                338.93            at most 500 ns (wake_time)                                                 met
fast_slow_passives  wake    ready_error_pct         0.00043556        at most 0.1 % (wake_error)                                                 met
fast_slow_passives  wake    ramp_tracking_mv        300.37            none                                                                       no row
fast_slow_passives  wake    ramp_tracking_late_mv   100.29            none                                                                       no row
fast_slow_passives  wake    device_max_v            1.4036            none                                                                       no row
fast_slow_passives  wake    ramp_excursion_mv       315.01            none                                                                       no row
fast_slow_passives  wake    cmfb_wake_change_mv     16.558            none                                                                       no row
==================  ======  ======================  ================  =========================================================================  =============

Missed or failed
----------------

Every row was met at every crossing.
