Crossings
=========

CI runs every row at the four corners of the locked limits. The specification's ranges also allow corners that those four do not cross, so each block's shortest bench and the whole amplifier's S-parameter and kick benches are run once at each of them, outside CI, by ``make crossings``. This page is written by that run (scripts/crossings.tcl) from the circuit at revision ``c3a307f``. The corners are defined in ``signoff/crossings/ridgeline.toml``, which is not among CI's configurations.

Each table gives the figures that the bench prints, and a range a..b is the spread over the trim codes. A row that signoff judges at a crossing is listed where it is missed. Rows that the limits set at fewer corners (bw_boost, power, the compensation cell's rows, the stretch rows) are judged here too, as information. A run that gives no figures is written below its table and fails the target, and a missed row does not.

The block benches (gain_cell, comp_cell, bias_gen) simulate the leaf schematics. sparam and kick simulate the whole amplifier with da_core's capacitance-only extraction, because the configuration names its layout, and the trim decoder as kit standard-cell transistors. signoff's own line below each table names only the cells that it simulated from SPICE.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, VDD, temperature and passives as run
   * - slow_cold_high
     - ss, 1.32 V, -20 C
   * - fast_hot_low
     - ff, 1.08 V, 85 C
   * - fast_wcs
     - ff, 1.2 V, 27 C, res wcs, cap wcs, hbt wcs
   * - slow_bcs
     - ss, 1.2 V, 27 C, res bcs, cap bcs, hbt bcs

gain_cell
---------

Each crossing ran ``signoff sim signoff/crossings/ridgeline.toml gain_cell --corner CROSSING --samples 0 -j 1 --out build/crossings/CROSSING/gain_cell``. Netlists, as signoff reports them: schematic of bias_gen, gain_cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - fast_wcs
     - slow_bcs
   * - ``id_ma``
     - 5.8823
     - 5.9269
     - 6.1222
     - 5.6678
   * - ``vds1_v``
     - 0.56637
     - 0.47786
     - 0.56316
     - 0.4759
   * - ``vds2_v``
     - 0.68363
     - 0.53214
     - 0.56684
     - 0.6541
   * - ``gm_1g_ms``
     - 29.823
     - 26.816
     - 30.818
     - 26.87
   * - ``gm_20g_ms``
     - 21.567
     - 18.916
     - 21.988
     - 19.28
   * - ``gm_ratio_20g``
     - 0.72319
     - 0.7054
     - 0.71348
     - 0.71753
   * - ``cin_ff``
     - 94.993
     - 97.157
     - 98.478
     - 93.955
   * - ``cout_ff``
     - 105.23
     - 112.89
     - 113.72
     - 104.39
   * - ``rout_ohm``
     - 4039.3
     - 2331.7
     - 3137.7
     - 3145.8
   * - ``inner_pole_ghz``
     - 235.44
     - 158.09
     - 219.82
     - 170.4
   * - Rows missed
     - none
     - none
     - none
     - none

comp_cell
---------

Each crossing ran ``signoff sim signoff/crossings/ridgeline.toml comp_cell --corner CROSSING --samples 0 -j 1 --out build/crossings/CROSSING/comp_cell``. Netlists, as signoff reports them: schematic of bias_gen, comp_cell, gain_cell, term_servo.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - fast_wcs
     - slow_bcs
   * - ``ic_ua_c00``
     - 9.5731e-5
     - 0.39247
     - 0.04338
     - 0.0016205
   * - ``gm_re_20g_ms_c00``
     - 0.15767
     - 0.17309
     - 0.14222
     - 0.1868
   * - ``gm_re_2g_ms_c00``
     - 0.012305
     - 0.011003
     - 0.016714
     - 0.0074273
   * - ``csense_ff``
     - 9.4522
     - 10.178
     - 9.8972
     - 9.9267
   * - ``csense_1g_ff``
     - 27.539
     - 30.113
     - 27.579
     - 28.911
   * - ``gsense_ms``
     - 0.28365
     - 0.34258
     - 0.26765
     - 0.36684
   * - ``cinj_ff``
     - 14.272
     - 14.26
     - 13.264
     - 15.345
   * - ``cinj_1g_ff``
     - 37.308
     - 37.304
     - 40.544
     - 33.922
   * - ``ginj_ms``
     - 0.88786
     - 0.88276
     - 0.89797
     - 0.84897
   * - ``ic_ua_c01``
     - 193.75
     - 198.7
     - 209.31
     - 182.18
   * - ``gm_re_20g_ms_c01``
     - 0.86141
     - 0.79312
     - 0.88895
     - 0.76185
   * - ``gm_re_2g_ms_c01``
     - -0.052445
     - -0.044424
     - -0.058193
     - -0.035849
   * - ``ic_ua_c10``
     - 362.53
     - 366.23
     - 385.53
     - 342.13
   * - ``gm_re_20g_ms_c10``
     - 1.0103
     - 0.92912
     - 1.0491
     - 0.88144
   * - ``gm_re_2g_signed_ms_c10``
     - -0.05465
     - -0.0466
     - -0.059426
     - -0.038257
   * - ``gm_re_10g_ms``
     - 0.29475
     - 0.27368
     - 0.35545
     - 0.19534
   * - ``gm_mag_10g_ms``
     - 0.64874
     - 0.5729
     - 0.66333
     - 0.55282
   * - ``ic_over_gm_10g_v``
     - 0.55883
     - 0.63926
     - 0.58121
     - 0.61888
   * - ``gm_re_2g_ms_c10``
     - 0
     - 0
     - 0
     - 0
   * - ``pole_ghz``
     - 13.327
     - 12.801
     - 13.556
     - 12.852
   * - ``ginj_20g_ms_c10``
     - 1.2213
     - 1.2285
     - 1.2153
     - 1.2229
   * - ``ic_ua_c11``
     - 447.5
     - 449.18
     - 472.89
     - 422.88
   * - ``vds_mc_v``
     - 0.5596
     - 0.40494
     - 0.40329
     - 0.56419
   * - ``vds_mt_v``
     - 0.47217
     - 0.38479
     - 0.46545
     - 0.38701
   * - ``vrd_v``
     - 0.27245
     - 0.27478
     - 0.31376
     - 0.23494
   * - ``vinj_v``
     - 0.89193
     - 0.75534
     - 0.76672
     - 0.88151
   * - ``vsense_v``
     - 1.273
     - 1.033
     - 1.153
     - 1.153
   * - ``gm_re_20g_ms_c11``
     - 1.0411
     - 0.95493
     - 1.0749
     - 0.9065
   * - ``gm_re_2g_ms_c11``
     - -0.055067
     - -0.046978
     - -0.058467
     - -0.039269
   * - Rows missed
     - none
     - none
     - none
     - none

bias_gen
--------

Each crossing ran ``signoff sim signoff/crossings/ridgeline.toml bias_gen --corner CROSSING --samples 0 -j 1 --out build/crossings/CROSSING/bias_gen``. Netlists, as signoff reports them: schematic of bias_gen, comp_cell, gain_cell, term_servo.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - fast_wcs
     - slow_bcs
   * - ``vbn_v_c00``
     - 8.0121e-9
     - 1.7488e-5
     - 1.497e-6
     - 1.9088e-8
   * - ``itail_ua_c00``
     - 9.474e-5
     - 0.39247
     - 0.043379
     - 0.0016196
   * - ``vtail_v_c00``
     - 1.0276
     - 0.80556
     - 0.93388
     - 0.90428
   * - ``vbn_v_c01``
     - 0.46525
     - 0.32515
     - 0.35108
     - 0.44512
   * - ``itail_ua_c01``
     - 193.75
     - 198.7
     - 209.31
     - 182.18
   * - ``vtail_v_c01``
     - 0.56965
     - 0.48958
     - 0.56877
     - 0.4843
   * - ``vbn_v_c10``
     - 0.51893
     - 0.39316
     - 0.41026
     - 0.50496
   * - ``itail_ua_c10``
     - 362.53
     - 366.23
     - 385.53
     - 342.13
   * - ``vtail_v_c10``
     - 0.50061
     - 0.41513
     - 0.49555
     - 0.41527
   * - ``vbn_v_c11``
     - 0.54031
     - 0.41998
     - 0.43357
     - 0.52881
   * - ``itail_ua_c11``
     - 447.5
     - 449.18
     - 472.89
     - 422.88
   * - ``vtail_v_c11``
     - 0.47217
     - 0.38479
     - 0.46545
     - 0.38701
   * - ``vgt_v``
     - 0.89193
     - 0.75534
     - 0.76672
     - 0.88151
   * - ``vcas_v``
     - 1.3193
     - 1.0793
     - 1.1993
     - 1.1993
   * - ``vbc_v``
     - 1.3193
     - 1.0793
     - 1.1993
     - 1.1993
   * - ``idd_ma``
     - 0.58835
     - 0.58866
     - 0.60587
     - 0.56936
   * - ``igain_ma``
     - 5.8861
     - 5.9329
     - 6.1269
     - 5.6721
   * - ``vd1_v``
     - 1.2724
     - 1.0321
     - 1.1504
     - 1.1543
   * - ``vgt_final_v``
     - 0.89193
     - 0.75534
     - 0.76672
     - 0.88151
   * - ``vcas_final_v``
     - 1.3193
     - 1.0793
     - 1.1993
     - 1.1993
   * - ``vbn_final_v``
     - 0.54031
     - 0.41998
     - 0.43357
     - 0.52881
   * - ``igain_final_ma``
     - 5.8861
     - 5.9329
     - 6.1268
     - 5.6721
   * - ``itail_final_ua``
     - 447.5
     - 449.18
     - 472.89
     - 422.88
   * - ``vgt_settle_ns``
     - 4661.8
     - 3668.8
     - 5677.4
     - 2897.1
   * - ``vcas_settle_ns``
     - 0
     - 0
     - 0
     - 0
   * - ``vbn_settle_ns``
     - 2.9985
     - 5.5754
     - 4.4394
     - 3.4017
   * - ``igain_settle_ns``
     - 6221.8
     - 4673.8
     - 7387.4
     - 3817.1
   * - ``itail_settle_ns``
     - 10.185
     - 10.767
     - 10.556
     - 9.3021
   * - ``settle_ns``
     - 6221.8
     - 4673.8
     - 7387.4
     - 3817.1
   * - Rows missed
     - none
     - none
     - none
     - none

term_servo
----------

Each crossing ran ``signoff sim signoff/crossings/ridgeline.toml term_servo --corner CROSSING --samples 0 -j 1 --out build/crossings/CROSSING/term_servo``. Netlists, as signoff reports them: schematic of term_servo, bias_gen.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - fast_wcs
     - slow_bcs
   * - ``vgt_v``
     - 0.89198
     - 0.75537
     - 0.76677
     - 0.88154
   * - ``vgt_shift_signed_mv``
     - -4.1359e-5
     - -0.0018938
     - -0.0011161
     - -0.00013676
   * - ``vgt_shift_mv``
     - 4.1359e-5
     - 0.0018938
     - 0.0011161
     - 0.00013676
   * - ``vtrimg_v``
     - 0.33842
     - 0.24108
     - 0.27311
     - 0.2796
   * - ``vtrimd_v``
     - 0.6374
     - 0.35033
     - 0.52882
     - 0.44039
   * - ``servo_ua``
     - 251.55
     - 226.79
     - 243.78
     - 234.36
   * - ``sat_margin_mv``
     - 79.868
     - 50.427
     - 115.33
     - 18.534
   * - ``term_g_ohm``
     - 50.875
     - 48.631
     - 52.883
     - 46.216
   * - ``term_d_ohm``
     - 49.828
     - 48.638
     - 52.376
     - 45.862
   * - ``ugf_g_hz``
     - 956220.0
     - 551180.0
     - 1454300.0
     - 541350.0
   * - ``phase_g``
     - -76.522
     - -98.449
     - -90.77
     - -91.763
   * - ``pm_g_deg``
     - 103.48
     - 81.551
     - 89.23
     - 88.237
   * - ``ugf_d_hz``
     - 285160.0
     - 183530.0
     - 375550.0
     - 183860.0
   * - ``phase_d``
     - -79.903
     - -88.82
     - -77.446
     - -87.433
   * - ``pm_d_deg``
     - 100.1
     - 91.18
     - 102.55
     - 92.567
   * - ``settle_g_ns``
     - 4668.8
     - 4281.2
     - 5312.3
     - 3787.7
   * - ``settle_d_ns``
     - 1236.7
     - 3061.2
     - 1604.2
     - 1605.3
   * - ``servo_settle_ns``
     - 4668.8
     - 4281.2
     - 5312.3
     - 3787.7
   * - Rows missed
     - none
     - none
     - none
     - none

termination
-----------

Each crossing ran ``signoff sim signoff/crossings/ridgeline.toml termination --corner CROSSING --samples 0 -j 1 --out build/crossings/CROSSING/termination``. Netlists, as signoff reports them: schematic of sg13g2_nor2_1, sg13g2_or2_1, sg13g2_and2_1, sg13g2_buf_1.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - fast_wcs
     - slow_bcs
   * - ``vtrimg_v``
     - 0.33825
     - 0.24106
     - 0.27302
     - 0.27954
   * - ``vtrimd_v``
     - 0.63681
     - 0.34972
     - 0.52817
     - 0.43986
   * - ``vgt_v``
     - 0.89193
     - 0.75534
     - 0.76672
     - 0.88151
   * - ``vdt_drop_mv``
     - 46.56
     - 46.851
     - 48.569
     - 44.649
   * - ``term_g_ohm``
     - 50.903
     - 48.671
     - 52.917
     - 46.253
   * - ``term_d_ohm``
     - 49.886
     - 48.84
     - 52.491
     - 46.012
   * - Rows missed
     - none
     - none
     - none
     - none

sparam
------

Each crossing ran ``signoff sim signoff/crossings/ridgeline.toml sparam --corner CROSSING --samples 0 -j 1 --out build/crossings/CROSSING/sparam``. Netlists, as signoff reports them: schematic of sg13g2_nor2_1, sg13g2_or2_1, sg13g2_and2_1, sg13g2_buf_1.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - fast_wcs
     - slow_bcs
   * - ``s21_1g_db``
     - 11.176
     - 9.9251
     - 11.722
     - 9.596
   * - ``bw_ghz``
     - 21.988
     - 21.026
     - 19.904
     - 23.253
   * - ``bw00_ghz``
     - 18.174
     - 18.38
     - 15.647
     - 21.051
   * - ``bw_boost_pct``
     - 20.986
     - 14.396
     - 27.207
     - 10.464
   * - ``s11_max_db``
     - -13.133
     - -13.177
     - -13.513
     - -12.479
   * - ``s22_max_db``
     - -14.542
     - -18.685
     - -15.586
     - -16.229
   * - ``gd_spread_1_15g_ps``
     - 19.204
     - 22.822
     - 20.479
     - 19.08
   * - ``s21_1g_db_c00``
     - 11.23
     - 9.9633
     - 11.79
     - 9.6245
   * - ``flat_1_15g_db_c00``
     - 2.4075
     - 2.298
     - 2.8507
     - 1.7488
   * - ``s21_1g_db_c01``
     - 11.177
     - 9.9259
     - 11.72
     - 9.5975
   * - ``flat_1_15g_db_c01``
     - 1.9829
     - 1.9296
     - 2.3723
     - 1.5821
   * - ``s21_1g_db_c10``
     - 11.176
     - 9.9251
     - 11.722
     - 9.596
   * - ``flat_1_15g_db_c10``
     - 1.9771
     - 1.7753
     - 2.1965
     - 1.6004
   * - ``s21_1g_db_c11``
     - 11.176
     - 9.9253
     - 11.724
     - 9.5954
   * - ``flat_1_15g_db_c11``
     - 1.9684
     - 1.7279
     - 2.1445
     - 1.591
   * - ``k_min``
     - 1.7238
     - 2.3247
     - 1.7279
     - 2.2253
   * - ``delta_max``
     - 0.30602
     - 0.30654
     - 0.33342
     - 0.27005
   * - Rows missed
     - bw_stretch 21.9885 GHz (at least 22)
     - bw_boost 14.396 % (at least 15), bw_stretch 21.0256 GHz (at least 22)
     - bw_stretch 19.9045 GHz (at least 22)
     - bw_boost 10.464 % (at least 15)

kick
----

Each crossing ran ``signoff sim signoff/crossings/ridgeline.toml kick --corner CROSSING --samples 0 -j 1 --out build/crossings/CROSSING/kick``. Netlists, as signoff reports them: schematic of sg13g2_nor2_1, sg13g2_or2_1, sg13g2_and2_1, sg13g2_buf_1.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - fast_wcs
     - slow_bcs
   * - ``out_early``
     - 0.30688..0.34426
     - 0.25807..0.28258
     - 0.30431..0.34196
     - 0.27237..0.29922
   * - ``out_late``
     - 0.00028745..0.00028803
     - 0.00024261..0.00024469
     - 0.00030628..0.00030726
     - 0.00025531..0.00025806
   * - ``g3_early``
     - 0.080251..0.093009
     - 0.08081..0.088454
     - 0.078524..0.091135
     - 0.082838..0.091108
   * - ``g3_late``
     - 3.2858e-05..3.3586e-05
     - 3.3917e-05..3.4039e-05
     - 3.3857e-05..3.4299e-05
     - 3.19e-05..3.2233e-05
   * - ``d3_early``
     - 0.25904..0.29471
     - 0.21816..0.23971
     - 0.26202..0.28994
     - 0.22908..0.25791
   * - ``d3_late``
     - 0.00029114..0.00029196
     - 0.000242..0.00024411
     - 0.00030665..0.00030777
     - 0.0002578..0.00026073
   * - ``decay_db``
     - 58.961..60.106
     - 59.024..59.918
     - 58.602..59.513
     - 58.876..60.004
   * - Rows missed
     - none
     - none
     - none
     - none
