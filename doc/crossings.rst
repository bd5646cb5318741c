Crossings
=========

CI runs every row at the four corners of the locked limits. The specification's ranges also allow corners that those four do not cross, so each block's shortest bench and the whole amplifier's S-parameter and kick benches are run once at each of them, outside CI, by ``make crossings``. This page is written by that run (scripts/crossings.tcl) from the circuit at revision ``9fd0494``. The corners are defined in ``signoff/crossings/ridgeline.toml``, which is not among CI's configurations.

Each table gives the figures that the bench prints, and a range a..b is the spread over the trim codes. A row that signoff judges at a crossing is listed where it is missed. Rows that the limits set at fewer corners (bw_boost, power, the compensation cell's rows, the stretch rows) are judged here too, as information. A run that gives no figures is written below its table and fails the target, and a missed row does not.

The block benches (gain_cell, comp_cell, bias_gen) simulate the leaf schematics, and term_servo its own. termination, sparam and kick simulate the whole amplifier with the project's extraction of da_core (each drawn device one instance, capacitance only, make joined), and the trim decoder as kit standard-cell transistors. signoff's own line below each table names only the cells that it simulated from SPICE.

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
     - 0.56636
     - 0.47786
     - 0.56316
     - 0.4759
   * - ``vds2_v``
     - 0.68364
     - 0.53214
     - 0.56684
     - 0.6541
   * - ``gm_1g_ms``
     - 29.866
     - 26.852
     - 30.855
     - 26.911
   * - ``gm_20g_ms``
     - 26.063
     - 23.403
     - 27.211
     - 23.227
   * - ``gm_ratio_20g``
     - 0.87267
     - 0.87156
     - 0.8819
     - 0.86307
   * - ``cin_ff``
     - 101.41
     - 104.25
     - 105.53
     - 100.39
   * - ``cout_ff``
     - 109.72
     - 113.78
     - 113.05
     - 110.27
   * - ``rout_ohm``
     - 4343.5
     - 2424.6
     - 3282.3
     - 3349.1
   * - ``inner_pole_ghz``
     - 49.673
     - 47.25
     - 50.373
     - 46.985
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
     - 9.5728e-5
     - 0.39247
     - 0.04338
     - 0.0016205
   * - ``gm_re_20g_ms_c00``
     - 0.15767
     - 0.17309
     - 0.14222
     - 0.1868
   * - ``gm_re_2g_ms_c00``
     - 0.012304
     - 0.011002
     - 0.016714
     - 0.0074272
   * - ``csense_ff``
     - 9.4525
     - 10.178
     - 9.8972
     - 9.9267
   * - ``csense_1g_ff``
     - 27.539
     - 30.113
     - 27.579
     - 28.911
   * - ``gsense_ms``
     - 0.28364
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
     - 0.88896
     - 0.76185
   * - ``gm_re_2g_ms_c01``
     - -0.052446
     - -0.044425
     - -0.058194
     - -0.03585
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
     - -0.054651
     - -0.046601
     - -0.059427
     - -0.038257
   * - ``gm_re_10g_ms``
     - 0.29474
     - 0.27368
     - 0.35544
     - 0.19534
   * - ``gm_mag_10g_ms``
     - 0.64875
     - 0.57291
     - 0.66334
     - 0.55282
   * - ``ic_over_gm_10g_v``
     - 0.55882
     - 0.63925
     - 0.5812
     - 0.61887
   * - ``gm_re_2g_ms_c10``
     - 0
     - 0
     - 0
     - 0
   * - ``pole_ghz``
     - 13.327
     - 12.8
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
     - 0.38478
     - 0.46544
     - 0.387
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
     - 0.95492
     - 1.0749
     - 0.9065
   * - ``gm_re_2g_ms_c11``
     - -0.055068
     - -0.046979
     - -0.058469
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
     - 8.012e-9
     - 1.7488e-5
     - 1.497e-6
     - 1.9087e-8
   * - ``itail_ua_c00``
     - 9.4738e-5
     - 0.39247
     - 0.043379
     - 0.0016196
   * - ``vtail_v_c00``
     - 1.0276
     - 0.80556
     - 0.93387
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
     - 0.56964
     - 0.48957
     - 0.56876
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
     - 0.5006
     - 0.41513
     - 0.49554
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
     - 0.38478
     - 0.46544
     - 0.387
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
     - 0.56935
   * - ``igain_ma``
     - 5.886
     - 5.9327
     - 6.1267
     - 5.672
   * - ``vd1_v``
     - 1.271
     - 1.0307
     - 1.1489
     - 1.153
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
     - 5.886
     - 5.9327
     - 6.1267
     - 5.672
   * - ``itail_final_ua``
     - 447.5
     - 449.18
     - 472.89
     - 422.88
   * - ``vgt_settle_ns``
     - 4670.4
     - 3673.8
     - 5687.5
     - 2900.2
   * - ``vcas_settle_ns``
     - 0
     - 0
     - 0
     - 0
   * - ``vbn_settle_ns``
     - 3.0144
     - 5.5753
     - 4.4387
     - 3.397
   * - ``igain_settle_ns``
     - 6230.4
     - 4678.8
     - 7397.5
     - 3820.2
   * - ``itail_settle_ns``
     - 10.153
     - 10.767
     - 10.556
     - 9.2984
   * - ``settle_ns``
     - 6230.4
     - 4678.8
     - 7397.5
     - 3820.2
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
     - -4.1682e-5
     - -0.0018934
     - -0.0011159
     - -0.00013602
   * - ``vgt_shift_mv``
     - 4.1682e-5
     - 0.0018934
     - 0.0011159
     - 0.00013602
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
     - 1454400.0
     - 541350.0
   * - ``phase_g``
     - -76.522
     - -98.449
     - -90.771
     - -91.763
   * - ``pm_g_deg``
     - 103.48
     - 81.551
     - 89.229
     - 88.237
   * - ``ugf_d_hz``
     - 285160.0
     - 183530.0
     - 375600.0
     - 183870.0
   * - ``phase_d``
     - -79.903
     - -88.82
     - -77.438
     - -87.432
   * - ``pm_d_deg``
     - 100.1
     - 91.18
     - 102.56
     - 92.568
   * - ``settle_g_ns``
     - 4670.5
     - 4281.2
     - 5308.6
     - 3787.7
   * - ``settle_d_ns``
     - 1237.6
     - 3061.2
     - 1605.6
     - 1605.4
   * - ``servo_settle_ns``
     - 4670.5
     - 4281.2
     - 5308.6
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
     - 0.34971
     - 0.52816
     - 0.43985
   * - ``vgt_v``
     - 0.89193
     - 0.75534
     - 0.76672
     - 0.88151
   * - ``vdt_drop_mv``
     - 47.966
     - 48.263
     - 50.041
     - 45.99
   * - ``term_g_ohm``
     - 50.903
     - 48.671
     - 52.917
     - 46.253
   * - ``term_d_ohm``
     - 49.967
     - 48.951
     - 52.629
     - 46.089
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
     - 11.215
     - 9.9755
     - 11.762
     - 9.6439
   * - ``bw_ghz``
     - 21.854
     - 20.986
     - 20.197
     - 22.97
   * - ``bw00_ghz``
     - 17.591
     - 18.104
     - 15.748
     - 20.077
   * - ``bw_boost_pct``
     - 24.234
     - 15.921
     - 28.248
     - 14.408
   * - ``s11_max_db``
     - -12.809
     - -13.376
     - -13.205
     - -12.698
   * - ``s22_max_db``
     - -13.732
     - -16.748
     - -14.773
     - -14.953
   * - ``gd_spread_1_15g_ps``
     - 19.508
     - 22.817
     - 21.082
     - 18.719
   * - ``s21_1g_db_c00``
     - 11.266
     - 10.012
     - 11.829
     - 9.6705
   * - ``flat_1_15g_db_c00``
     - 2.401
     - 2.2455
     - 2.8086
     - 1.7319
   * - ``s21_1g_db_c01``
     - 11.216
     - 9.9764
     - 11.761
     - 9.645
   * - ``flat_1_15g_db_c01``
     - 1.9753
     - 1.76
     - 2.1982
     - 1.6388
   * - ``s21_1g_db_c10``
     - 11.215
     - 9.9755
     - 11.762
     - 9.6439
   * - ``flat_1_15g_db_c10``
     - 1.9399
     - 1.6232
     - 1.9767
     - 1.5818
   * - ``s21_1g_db_c11``
     - 11.215
     - 9.9754
     - 11.763
     - 9.6433
   * - ``flat_1_15g_db_c11``
     - 1.906
     - 1.5865
     - 1.9263
     - 1.5451
   * - ``k_min``
     - 1.5508
     - 2.0512
     - 1.5347
     - 1.9886
   * - ``delta_max``
     - 0.32824
     - 0.30832
     - 0.33103
     - 0.27691
   * - Rows missed
     - bw_stretch 21.8544 GHz (at least 22)
     - bw_stretch 20.9858 GHz (at least 22)
     - bw_stretch 20.1968 GHz (at least 22)
     - bw_boost 14.408 % (at least 15)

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
     - 0.30567..0.3529
     - 0.25979..0.29037
     - 0.30677..0.3538
     - 0.27123..0.30421
   * - ``out_late``
     - 0.00029024..0.00029073
     - 0.00024524..0.00024646
     - 0.00030921..0.00030996
     - 0.0002578..0.00025993
   * - ``g3_early``
     - 0.083769..0.09949
     - 0.084335..0.094408
     - 0.081664..0.096754
     - 0.086736..0.098077
   * - ``g3_late``
     - 3.2964e-05..3.3671e-05
     - 3.3898e-05..3.4126e-05
     - 3.396e-05..3.4387e-05
     - 3.1907e-05..3.2317e-05
   * - ``d3_early``
     - 0.26557..0.31418
     - 0.2245..0.25545
     - 0.26825..0.30812
     - 0.23925..0.27485
   * - ``d3_late``
     - 0.00029411..0.00029477
     - 0.00024461..0.00024587
     - 0.00030969..0.00031053
     - 0.00026041..0.00026271
   * - ``decay_db``
     - 59.094..60.573
     - 59.21..60.377
     - 58.729..59.955
     - 59.187..60.469
   * - Rows missed
     - none
     - none
     - none
     - none
