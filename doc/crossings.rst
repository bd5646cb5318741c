Crossings
=========

CI runs every row at the four corners of the locked limits. The specification's ranges also allow corners that those four do not cross, so each block's shortest bench and the whole amplifier's S-parameter and kick benches are run once at each of them, outside CI, by ``make crossings``. This page is written by that run (scripts/crossings.tcl) from the circuit at revision ``706685a-dirty``. The corners are defined in ``signoff/crossings/ridgeline.toml``, which is not among CI's configurations.

Each table gives the figures that the bench prints, and a range a..b is the spread over the trim codes. A row that signoff judges at a crossing is listed where it is missed. Rows that the limits set at fewer corners (bw_boost, power, the compensation cell's rows, the stretch rows) are judged here too, as information. A run that gives no figures is written below its table and fails the target, and a missed row does not.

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

Each crossing ran ``signoff sim signoff/crossings/ridgeline.toml gain_cell --corner CROSSING --samples 0 -j 2 --out build/crossings/CROSSING/gain_cell``. Netlists, as signoff reports them: schematic of gain_cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - fast_wcs
     - slow_bcs
   * - ``id_ma``
     - 4.5464
     - 7.9568
     - 8.4736
     - 4.6576
   * - ``vds1_v``
     - 0.50118
     - 0.33208
     - 0.41827
     - 0.40237
   * - ``vds2_v``
     - 0.74882
     - 0.67792
     - 0.71173
     - 0.72763
   * - ``gm_1g_ms``
     - 26.058
     - 23.92
     - 31.891
     - 23.909
   * - ``gm_20g_ms``
     - 24.739
     - 23.452
     - 31.181
     - 22.697
   * - ``gm_ratio_20g``
     - 0.94938
     - 0.98046
     - 0.97774
     - 0.94932
   * - ``cin_ff``
     - 93.002
     - 99.055
     - 100.29
     - 92.767
   * - ``cout_ff``
     - 53.73
     - 55.029
     - 55.213
     - 54.09
   * - ``rout_ohm``
     - 7533
     - 1409.3
     - 2377.1
     - 5183.5
   * - ``inner_pole_ghz``
     - 48.125
     - 65.674
     - 66.94
     - 47.525
   * - Rows missed
     - none
     - none
     - none
     - none

comp_cell
---------

Each crossing ran ``signoff sim signoff/crossings/ridgeline.toml comp_cell --corner CROSSING --samples 0 -j 2 --out build/crossings/CROSSING/comp_cell``. Netlists, as signoff reports them: schematic of comp_cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - fast_wcs
     - slow_bcs
   * - ``ic_ua_c00``
     - 1.7489e-5
     - 0.087944
     - 0.009575
     - 0.00033971
   * - ``ic_ua_c01``
     - 126.03
     - 127.66
     - 131.01
     - 122.49
   * - ``ic_ua_c10``
     - 239.78
     - 239.27
     - 246.2
     - 233.31
   * - ``ic_ua_c11``
     - 349.36
     - 337.83
     - 355.31
     - 336.54
   * - ``vds_mc_v``
     - 0.5544
     - 0.40381
     - 0.4033
     - 0.55749
   * - ``vds_mt_v``
     - 0.42041
     - 0.34187
     - 0.41559
     - 0.33859
   * - ``vrd_v``
     - 0.27508
     - 0.26809
     - 0.30603
     - 0.24145
   * - ``gm_re_2g_ms_c00``
     - 0.0096469
     - 0.0087212
     - 0.013047
     - 0.0056787
   * - ``gm_re_20g_ms_c00``
     - 0.090244
     - 0.10051
     - 0.082185
     - 0.11005
   * - ``gm_re_2g_ms_c01``
     - -0.096109
     - -0.081655
     - -0.11049
     - -0.061832
   * - ``gm_re_20g_ms_c01``
     - 0.83012
     - 0.75362
     - 0.84749
     - 0.73283
   * - ``gm_re_2g_signed_ms_c10``
     - -0.10436
     - -0.089405
     - -0.12348
     - -0.06619
   * - ``gm_re_20g_ms_c10``
     - 1.0677
     - 0.97201
     - 1.1146
     - 0.92098
   * - ``gm_re_2g_ms_c11``
     - -0.10634
     - -0.091896
     - -0.12386
     - -0.070713
   * - ``gm_re_20g_ms_c11``
     - 1.1814
     - 1.0716
     - 1.2398
     - 1.0078
   * - ``gm_re_10g_ms``
     - 0.44319
     - 0.40452
     - 0.54403
     - 0.28296
   * - ``gm_mag_10g_ms``
     - 0.83466
     - 0.74044
     - 0.87029
     - 0.70629
   * - ``ic_over_gm_10g_v``
     - 0.28728
     - 0.32314
     - 0.28289
     - 0.33033
   * - ``gm_re_2g_ms_c10``
     - 0
     - 0
     - 0
     - 0
   * - ``csense_ff``
     - 6.6842
     - 7.3633
     - 6.9066
     - 7.3939
   * - ``csense_1g_ff``
     - 28.479
     - 31.413
     - 28.181
     - 30.268
   * - ``gsense_ms``
     - 0.30731
     - 0.37891
     - 0.28317
     - 0.41518
   * - ``pole_ghz``
     - 7.284
     - 6.7103
     - 6.7221
     - 7.4864
   * - ``cinj_ff``
     - 10.432
     - 10.37
     - 9.4284
     - 11.571
   * - ``cinj_1g_ff``
     - 36.81
     - 36.8
     - 39.765
     - 33.62
   * - ``ginj_ms``
     - 0.82322
     - 0.81927
     - 0.81024
     - 0.81661
   * - ``ginj_20g_ms_c10``
     - 1.0566
     - 1.0707
     - 1.0421
     - 1.0828
   * - Rows missed
     - none
     - none
     - none
     - none

bias_gen
--------

Each crossing ran ``signoff sim signoff/crossings/ridgeline.toml bias_gen --corner CROSSING --samples 0 -j 2 --out build/crossings/CROSSING/bias_gen``. Netlists, as signoff reports them: schematic of bias_gen, gain_cell, comp_cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - fast_wcs
     - slow_bcs
   * - ``vbn_v_c00``
     - 1.3874e-8
     - 9.821e-6
     - 9.4376e-7
     - 2.1543e-8
   * - ``itail_ua_c00``
     - 1.7491e-5
     - 0.087966
     - 0.0095753
     - 0.00033971
   * - ``vtail_v_c00``
     - 1.0607
     - 0.84941
     - 0.97253
     - 0.94054
   * - ``vbn_v_c01``
     - 0.5744
     - 0.45249
     - 0.4629
     - 0.56549
   * - ``itail_ua_c01``
     - 139.61
     - 133.19
     - 140.31
     - 131.91
   * - ``vtail_v_c01``
     - 0.55754
     - 0.48723
     - 0.56324
     - 0.47456
   * - ``vbn_v_c10``
     - 0.66639
     - 0.57031
     - 0.56362
     - 0.66879
   * - ``itail_ua_c10``
     - 269.25
     - 259.02
     - 271.53
     - 256.26
   * - ``vtail_v_c10``
     - 0.46745
     - 0.39179
     - 0.46733
     - 0.38611
   * - ``vbn_v_c11``
     - 0.73827
     - 0.66578
     - 0.64257
     - 0.75168
   * - ``itail_ua_c11``
     - 396.91
     - 373.91
     - 400.32
     - 375.76
   * - ``vtail_v_c11``
     - 0.39418
     - 0.32029
     - 0.38928
     - 0.31685
   * - ``vgt_v``
     - 0.91809
     - 0.78273
     - 0.79088
     - 0.90871
   * - ``vcas_v``
     - 1.32
     - 1.08
     - 1.2
     - 1.2
   * - ``vbc_v``
     - 1.32
     - 1.08
     - 1.2
     - 1.2
   * - ``idd_ma``
     - 0.49912
     - 0.48754
     - 0.50657
     - 0.4791
   * - ``igain_ma``
     - 6.4671
     - 6.302
     - 6.6187
     - 6.1301
   * - ``vgt_final_v``
     - 0.91809
     - 0.78273
     - 0.79088
     - 0.90871
   * - ``vcas_final_v``
     - 1.32
     - 1.08
     - 1.2
     - 1.2
   * - ``vbn_final_v``
     - 0.73827
     - 0.66578
     - 0.64257
     - 0.75168
   * - ``igain_final_ma``
     - 6.4671
     - 6.302
     - 6.6187
     - 6.1301
   * - ``itail_final_ua``
     - 396.91
     - 373.91
     - 400.32
     - 375.76
   * - ``vgt_settle_ns``
     - 4952.9
     - 4023.7
     - 6013
     - 3190.9
   * - ``vcas_settle_ns``
     - 112.87
     - 113.65
     - 117.97
     - 107.81
   * - ``vbn_settle_ns``
     - 101.5
     - 104.86
     - 103.08
     - 102.18
   * - ``igain_settle_ns``
     - 6492.9
     - 4998.7
     - 7688
     - 4105.9
   * - ``itail_settle_ns``
     - 104.88
     - 107.13
     - 107.33
     - 105.37
   * - ``settle_ns``
     - 6492.9
     - 4998.7
     - 7688
     - 4105.9
   * - Rows missed
     - none
     - none
     - none
     - none

sparam
------

Each crossing ran ``signoff sim signoff/crossings/ridgeline.toml sparam --corner CROSSING --samples 0 -j 2 --out build/crossings/CROSSING/sparam``. Netlists, as signoff reports them: schematic of gain_cell, comp_cell, bias_gen, sg13g2_nor2_1, sg13g2_or2_1 and 2 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - fast_wcs
     - slow_bcs
   * - ``s21_1g_db``
     - 9.8064
     - 10.499
     - 12.02
     - 8.6306
   * - ``bw_ghz``
     - 28.238
     - 20.036
     - 21.581
     - 27.174
   * - ``bw00_ghz``
     - 25.102
     - 15.467
     - 16.696
     - 24.849
   * - ``bw_boost_pct``
     - 12.493
     - 29.537
     - 29.262
     - 9.356
   * - ``s11_max_db``
     - -7.6093
     - -12.658
     - -9.7031
     - -9.8871
   * - ``s22_max_db``
     - -4.9252
     - -10.648
     - -7.6806
     - -6.8038
   * - ``gd_spread_1_15g_ps``
     - 22.245
     - 30.424
     - 28.167
     - 21.643
   * - ``s21_1g_db_c00``
     - 9.866
     - 10.553
     - 12.12
     - 8.6631
   * - ``flat_1_15g_db_c00``
     - 0.8564
     - 2.8987
     - 2.6094
     - 0.6924
   * - ``s21_1g_db_c01``
     - 9.8083
     - 10.502
     - 12.022
     - 8.6329
   * - ``flat_1_15g_db_c01``
     - 2.8597
     - 1.9156
     - 1.3689
     - 2.0782
   * - ``s21_1g_db_c10``
     - 9.8064
     - 10.499
     - 12.02
     - 8.6306
   * - ``flat_1_15g_db_c10``
     - 3.7032
     - 1.4341
     - 1.5149
     - 2.6307
   * - ``s21_1g_db_c11``
     - 9.804
     - 10.495
     - 12.021
     - 8.6254
   * - ``flat_1_15g_db_c11``
     - 4.2111
     - 1.212
     - 1.6709
     - 2.9078
   * - ``k_min``
     - 0.45009
     - 1.8299
     - 0.86233
     - 1.0648
   * - ``delta_max``
     - 0.60888
     - 0.33901
     - 0.46946
     - 0.39428
   * - Rows missed
     - bw_boost 12.493 % (at least 15), s11 -7.6093 dB (at most -10), s22 -4.9252 dB (at most -10), k_min 0.45009 (at least 1)
     - bw_stretch 20.0357 GHz (at least 22)
     - s11 -9.7031 dB (at most -10), s22 -7.6806 dB (at most -10), k_min 0.86233 (at least 1), bw_stretch 21.5814 GHz (at least 22)
     - bw_boost 9.356 % (at least 15), s11 -9.8871 dB (at most -10), s22 -6.8038 dB (at most -10)

kick
----

Each crossing ran ``signoff sim signoff/crossings/ridgeline.toml kick --corner CROSSING --samples 0 -j 2 --out build/crossings/CROSSING/kick``. Netlists, as signoff reports them: schematic of gain_cell, comp_cell, bias_gen, sg13g2_nor2_1, sg13g2_or2_1 and 2 more.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - fast_wcs
     - slow_bcs
   * - ``out_early``
     - 0.33449..0.43364
     - 0.23968..0.27526
     - 0.30878..0.38875
     - 0.27356..0.33209
   * - ``out_late``
     - 0.00023747..0.00023818
     - 0.00026016..0.00026271
     - 0.00031606..0.00031749
     - 0.0002219..0.00022392
   * - ``g3_early``
     - 0.087415..0.11882
     - 0.084629..0.096446
     - 0.083059..0.1051
     - 0.088362..0.1094
   * - ``g3_late``
     - 2.7178e-05..2.7203e-05
     - 3.8381e-05..3.8491e-05
     - 3.4628e-05..3.4685e-05
     - 2.9257e-05..2.931e-05
   * - ``d3_early``
     - 0.31402..0.42884
     - 0.23194..0.25684
     - 0.2978..0.36718
     - 0.2596..0.32561
   * - ``d3_late``
     - 0.00024058..0.00024129
     - 0.00025921..0.00026172
     - 0.0003159..0.00031734
     - 0.00022331..0.00022535
   * - ``decay_db``
     - 62.288..65.021
     - 58.951..59.92
     - 59.452..61.307
     - 61.229..63.276
   * - Rows missed
     - none
     - none
     - none
     - none
