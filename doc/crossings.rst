Crossings
=========

CI runs every row at the four corners of the locked limits. The specification's ranges also allow corners that those four do not cross, so each block's shortest bench and the whole amplifier's S-parameter and kick benches are run once at each of them, outside CI, by ``make crossings``. This page is written by that run (scripts/crossings.tcl) from the circuit at revision ``9f6819c-dirty``. The corners are defined in ``signoff/crossings/ridgeline.toml``, which is not among CI's configurations.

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
     - 6.1223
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
     - 29.866
     - 26.849
     - 30.853
     - 26.91
   * - ``gm_20g_ms``
     - 28.007
     - 25.107
     - 29.011
     - 25.106
   * - ``gm_ratio_20g``
     - 0.93776
     - 0.93514
     - 0.94029
     - 0.93296
   * - ``cin_ff``
     - 89.796
     - 92.287
     - 93.072
     - 89.184
   * - ``cout_ff``
     - 103.27
     - 106.29
     - 105.51
     - 103.88
   * - ``rout_ohm``
     - 4599.3
     - 2526.7
     - 3433.8
     - 3530.9
   * - ``inner_pole_ghz``
     - 46.341
     - 44.792
     - 47.118
     - 44.368
   * - Rows missed
     - none
     - none
     - none
     - none

comp_cell
---------

Each crossing ran ``signoff sim signoff/crossings/ridgeline.toml comp_cell --corner CROSSING --samples 0 -j 1 --out build/crossings/CROSSING/comp_cell``. Netlists, as signoff reports them: schematic of comp_cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - fast_wcs
     - slow_bcs
   * - ``ic_ua_c00``
     - 8.4098e-5
     - 0.39237
     - 0.043376
     - 0.0016104
   * - ``ic_ua_c01``
     - 313.88
     - 319.42
     - 329.86
     - 302.62
   * - ``ic_ua_c10``
     - 587.14
     - 588.3
     - 608.04
     - 567.85
   * - ``ic_ua_c11``
     - 719.41
     - 711.77
     - 740.69
     - 694.47
   * - ``vds_mc_v``
     - 0.4633
     - 0.32146
     - 0.3001
     - 0.48569
   * - ``vds_mt_v``
     - 0.39448
     - 0.29971
     - 0.38219
     - 0.30685
   * - ``vrd_v``
     - 0.43801
     - 0.43542
     - 0.49145
     - 0.38584
   * - ``gm_re_2g_ms_c00``
     - 0.0091309
     - 0.007782
     - 0.012489
     - 0.0052996
   * - ``gm_re_20g_ms_c00``
     - 0.12287
     - 0.1388
     - 0.1145
     - 0.14468
   * - ``gm_re_2g_ms_c01``
     - -0.066191
     - -0.056134
     - -0.06607
     - -0.049957
   * - ``gm_re_20g_ms_c01``
     - 0.94529
     - 0.86928
     - 0.98812
     - 0.81521
   * - ``gm_re_2g_signed_ms_c10``
     - -0.079305
     - -0.06565
     - -0.071874
     - -0.062863
   * - ``gm_re_20g_ms_c10``
     - 0.98693
     - 0.89164
     - 0.99819
     - 0.8467
   * - ``gm_re_2g_ms_c11``
     - -0.083292
     - -0.068494
     - -0.067218
     - -0.069804
   * - ``gm_re_20g_ms_c11``
     - 0.98107
     - 0.88287
     - 0.92901
     - 0.86076
   * - ``gm_re_10g_ms``
     - 0.25205
     - 0.22659
     - 0.30949
     - 0.13721
   * - ``gm_mag_10g_ms``
     - 0.72423
     - 0.62066
     - 0.69839
     - 0.62992
   * - ``ic_over_gm_10g_v``
     - 0.81071
     - 0.94787
     - 0.87064
     - 0.90147
   * - ``gm_re_2g_ms_c10``
     - 0
     - 0
     - 0
     - 0
   * - ``csense_ff``
     - 7.6383
     - 8.3329
     - 7.942
     - 8.2464
   * - ``csense_1g_ff``
     - 28.358
     - 31.263
     - 28.089
     - 30.161
   * - ``gsense_ms``
     - 0.29226
     - 0.3585
     - 0.27015
     - 0.39194
   * - ``pole_ghz``
     - 16.743
     - 16.387
     - 17.354
     - 16.25
   * - ``cinj_ff``
     - 13.72
     - 13.688
     - 12.56
     - 14.927
   * - ``cinj_1g_ff``
     - 37.37
     - 37.374
     - 40.632
     - 33.971
   * - ``ginj_ms``
     - 0.91827
     - 0.91668
     - 0.93157
     - 0.87884
   * - ``ginj_20g_ms_c10``
     - 1.2059
     - 1.2272
     - 1.2127
     - 1.2113
   * - Rows missed
     - none
     - none
     - none
     - none

bias_gen
--------

Each crossing ran ``signoff sim signoff/crossings/ridgeline.toml bias_gen --corner CROSSING --samples 0 -j 1 --out build/crossings/CROSSING/bias_gen``. Netlists, as signoff reports them: schematic of bias_gen, gain_cell, comp_cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_high
     - fast_hot_low
     - fast_wcs
     - slow_bcs
   * - ``vbn_v_c00``
     - 8.2001e-9
     - 1.8435e-5
     - 1.5709e-6
     - 2.0198e-8
   * - ``itail_ua_c00``
     - 8.4094e-5
     - 0.39255
     - 0.043378
     - 0.0016104
   * - ``vtail_v_c00``
     - 1.0293
     - 0.80588
     - 0.9342
     - 0.90468
   * - ``vbn_v_c01``
     - 0.50671
     - 0.37739
     - 0.39672
     - 0.49115
   * - ``itail_ua_c01``
     - 318.63
     - 321.96
     - 339.54
     - 299.86
   * - ``vtail_v_c01``
     - 0.51712
     - 0.4332
     - 0.51319
     - 0.43195
   * - ``vbn_v_c10``
     - 0.5737
     - 0.46178
     - 0.47022
     - 0.56558
   * - ``itail_ua_c10``
     - 600.46
     - 595.88
     - 630.36
     - 565.95
   * - ``vtail_v_c10``
     - 0.42711
     - 0.3366
     - 0.41631
     - 0.34314
   * - ``vbn_v_c11``
     - 0.60107
     - 0.49584
     - 0.49982
     - 0.59604
   * - ``itail_ua_c11``
     - 743.12
     - 725.45
     - 773.38
     - 699.23
   * - ``vtail_v_c11``
     - 0.38817
     - 0.29535
     - 0.37184
     - 0.30555
   * - ``vgt_v``
     - 0.89317
     - 0.75641
     - 0.7679
     - 0.88261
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
     - 0.46781
     - 0.46541
     - 0.4787
     - 0.45338
   * - ``igain_ma``
     - 5.9241
     - 5.9626
     - 6.1642
     - 5.7028
   * - ``vgt_final_v``
     - 0.89317
     - 0.75641
     - 0.7679
     - 0.88261
   * - ``vcas_final_v``
     - 1.32
     - 1.08
     - 1.2
     - 1.2
   * - ``vbn_final_v``
     - 0.60107
     - 0.49584
     - 0.49982
     - 0.59604
   * - ``igain_final_ma``
     - 5.9241
     - 5.9626
     - 6.1642
     - 5.7028
   * - ``itail_final_ua``
     - 743.12
     - 725.45
     - 773.38
     - 699.23
   * - ``vgt_settle_ns``
     - 4951.1
     - 4006.4
     - 6010.2
     - 3185.9
   * - ``vcas_settle_ns``
     - 111.18
     - 111.56
     - 115.17
     - 110.85
   * - ``vbn_settle_ns``
     - 100
     - 103.77
     - 101.62
     - 100.99
   * - ``igain_settle_ns``
     - 6561.1
     - 5071.4
     - 7765.2
     - 4165.9
   * - ``itail_settle_ns``
     - 104.07
     - 105.75
     - 105.89
     - 105.24
   * - ``settle_ns``
     - 6561.1
     - 5071.4
     - 7765.2
     - 4165.9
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
     - 9.7786
     - 11.205
     - 12.141
     - 9.0117
   * - ``bw_ghz``
     - 24.876
     - 14.631
     - 17.077
     - 23.845
   * - ``bw00_ghz``
     - 22.181
     - 7.4988
     - 9.3125
     - 21.593
   * - ``bw_boost_pct``
     - 12.15
     - 95.108
     - 83.372
     - 10.429
   * - ``s11_max_db``
     - -11.78
     - -12.494
     - -13.306
     - -12.417
   * - ``s22_max_db``
     - -15.198
     - -19.857
     - -19.796
     - -18.596
   * - ``gd_spread_1_15g_ps``
     - 17.709
     - 28.768
     - 23.439
     - 20.049
   * - ``s21_1g_db_c00``
     - 9.8254
     - 11.244
     - 12.203
     - 9.0391
   * - ``flat_1_15g_db_c00``
     - 1.2687
     - 3.8113
     - 3.5394
     - 1.4391
   * - ``s21_1g_db_c01``
     - 9.7795
     - 11.203
     - 12.133
     - 9.0138
   * - ``flat_1_15g_db_c01``
     - 1.6728
     - 3.1824
     - 2.7351
     - 1.4163
   * - ``s21_1g_db_c10``
     - 9.7786
     - 11.205
     - 12.141
     - 9.0117
   * - ``flat_1_15g_db_c10``
     - 1.6295
     - 3.0501
     - 2.5895
     - 1.3623
   * - ``s21_1g_db_c11``
     - 9.7788
     - 11.207
     - 12.154
     - 9.0098
   * - ``flat_1_15g_db_c11``
     - 1.5999
     - 3.0634
     - 2.6387
     - 1.3464
   * - ``k_min``
     - 1.6755
     - 2.513
     - 1.8804
     - 2.1919
   * - ``delta_max``
     - 0.30491
     - 0.30527
     - 0.32927
     - 0.27049
   * - Rows missed
     - bw_boost 12.15 % (at least 15)
     - bw 14.6308 GHz (at least 15), bw_stretch 14.6308 GHz (at least 22)
     - bw_stretch 17.0766 GHz (at least 22)
     - bw_boost 10.429 % (at least 15)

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
     - 0.30579..0.35523
     - 0.24583..0.27153
     - 0.29093..0.33803
     - 0.26803..0.30202
   * - ``out_late``
     - 0.00023168..0.00023385
     - 0.00029534..0.0002984
     - 0.00032497..0.00032726
     - 0.00023579..0.00023967
   * - ``g3_early``
     - 0.083695..0.098548
     - 0.081253..0.091617
     - 0.079783..0.094255
     - 0.084394..0.095076
   * - ``g3_late``
     - 2.6863e-05..2.744e-05
     - 3.8267e-05..3.8314e-05
     - 3.4432e-05..3.4611e-05
     - 2.8932e-05..2.9225e-05
   * - ``d3_early``
     - 0.24748..0.29445
     - 0.21154..0.22149
     - 0.24885..0.27386
     - 0.21933..0.25109
   * - ``d3_late``
     - 0.00023535..0.00023782
     - 0.00029443..0.00029753
     - 0.00032504..0.00032751
     - 0.000238..0.00024207
   * - ``decay_db``
     - 60.346..61.946
     - 57.037..57.522
     - 57.614..58.499
     - 59.143..60.465
   * - Rows missed
     - none
     - none
     - none
     - none
