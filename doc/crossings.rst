Crossing corners
================

Written by ``benches/crossings.py`` (``make crossings``) from ``signoff sim benches/crossings.toml irr pair lo_gate`` on the tree of commit a6c5270, 2026-12-24. Netlist of ifcore: extracted layout. CI does not run these corners.

Each crossing is run with the trim code chosen by the bench's own search at 27 C and 1.8 V for the crossing's process and passives, as at the locked corners. Of the 34 crossings, 12 move res and cap apart. The 5 locked corners head the table for comparison.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
     - IRR (dB)
     - phase (deg)
     - trim code
     - pair trim code
     - sink r_out (kohm)
     - LO gate max at 1.98 V (V)
     - gain (dB)
     - RF pair VDS min (V)
     - model distance (dB)
   * - tt
     - tt, 1.8 V, 27 C, res and cap typical
     - 38.99
     - 90.559
     - 6
     - 6
     - 5381.7
     - 1.74554
     - 9.104
     - 0.2463
     - 0.872
   * - ss_cold
     - ss, 1.62 V, -40 C, res and cap high
     - 39.221
     - 90.701
     - 2
     - 2
     - 6154.9
     - 1.68899
     - 8.151
     - 0.1898
     - 0.744
   * - ff_hot
     - ff, 1.98 V, 85 C, res and cap low
     - 38.509
     - 90.311
     - 12
     - 12
     - 4277.6
     - 1.80242
     - 9.076
     - 0.2944
     - 0.908
   * - ss_hot_low
     - ss, 1.62 V, 85 C, res and cap low
     - 32.903
     - 89.023
     - 13
     - 13
     - 327.1
     - 1.86429
     - 9.318
     - 0.2245
     - 0.036
   * - sf_cold_high
     - sf, 1.98 V, -40 C, res and cap high
     - 35.479
     - 91.297
     - 2
     - 2
     - 14119
     - 1.61023
     - 8.264
     - 0.2342
     - 0.43
   * - x_ss_1v62_cold_low
     - ss, 1.62 V, -40 C, res and cap low
     - 44.145
     - 90.054
     - 13
     - 13
     - 4009.8
     - 1.69463
     - 9.164
     - 0.1736
     - 1.291
   * - x_ss_1v62_cold_high
     - ss, 1.62 V, -40 C, res and cap high
     - 39.221
     - 90.701
     - 2
     - 2
     - 6154.9
     - 1.68899
     - 8.151
     - 0.1898
     - 0.744
   * - x_ss_1v62_hot_low
     - ss, 1.62 V, 85 C, res and cap low
     - 32.903
     - 89.023
     - 13
     - 13
     - 327.1
     - 1.86429
     - 9.318
     - 0.2245
     - 0.036
   * - x_ss_1v62_hot_high
     - ss, 1.62 V, 85 C, res and cap high
     - 30.377
     - 90.101
     - 2
     - 2
     - 900.3
     - 1.85151
     - 8.661
     - 0.2373
     - 0.131
   * - x_ss_1v98_cold_low
     - ss, 1.98 V, -40 C, res and cap low
     - 41.157
     - 90.317
     - 13
     - 13
     - 10342.1
     - 1.69463
     - 9.683
     - 0.2076
     - 1.087
   * - x_ss_1v98_cold_high
     - ss, 1.98 V, -40 C, res and cap high
     - 37.47
     - 90.987
     - 2
     - 2
     - 13301.1
     - 1.68899
     - 8.652
     - 0.2188
     - 0.621
   * - x_ss_1v98_hot_low
     - ss, 1.98 V, 85 C, res and cap low
     - 32.652
     - 90.201
     - 13
     - 13
     - 3369.2
     - 1.86429
     - 10.03
     - 0.264
     - 0.174
   * - x_ss_1v98_hot_high
     - ss, 1.98 V, 85 C, res and cap high
     - 30.286
     - 90.887
     - 2
     - 2
     - 6045.1
     - 1.85151
     - 9.205
     - 0.2703
     - 0.161
   * - x_ff_1v62_cold_low
     - ff, 1.62 V, -40 C, res and cap low
     - 33.332
     - 90.408
     - 12
     - 12
     - 5571
     - 1.62452
     - 8.556
     - 0.2077
     - 0.2
   * - x_ff_1v62_cold_high
     - ff, 1.62 V, -40 C, res and cap high
     - 36.311
     - 91.1
     - 2
     - 2
     - 7873.2
     - 1.62264
     - 7.472
     - 0.2162
     - 0.476
   * - x_ff_1v62_hot_low
     - ff, 1.62 V, 85 C, res and cap low
     - 40.721
     - 89.744
     - 12
     - 12
     - 786
     - 1.80242
     - 8.249
     - 0.2518
     - 0.991
   * - x_ff_1v62_hot_high
     - ff, 1.62 V, 85 C, res and cap high
     - 29.59
     - 90.526
     - 2
     - 2
     - 1801.7
     - 1.79427
     - 7.506
     - 0.2626
     - 0.233
   * - x_ff_1v98_cold_low
     - ff, 1.98 V, -40 C, res and cap low
     - 32.72
     - 90.631
     - 12
     - 12
     - 10992.9
     - 1.62452
     - 9.144
     - 0.2291
     - 0.242
   * - x_ff_1v98_cold_high
     - ff, 1.98 V, -40 C, res and cap high
     - 35.453
     - 91.35
     - 2
     - 2
     - 13659.1
     - 1.62264
     - 8.086
     - 0.2391
     - 0.454
   * - x_ff_1v98_hot_low
     - ff, 1.98 V, 85 C, res and cap low
     - 38.509
     - 90.311
     - 12
     - 12
     - 4277.6
     - 1.80242
     - 9.076
     - 0.2944
     - 0.908
   * - x_ff_1v98_hot_high
     - ff, 1.98 V, 85 C, res and cap high
     - 29.416
     - 90.996
     - 2
     - 2
     - 7087.3
     - 1.79427
     - 8.178
     - 0.3009
     - 0.2
   * - x_tt_1v62_hot_high
     - tt, 1.62 V, 85 C, res and cap high
     - 29.877
     - 90.327
     - 2
     - 2
     - 1269.3
     - 1.82482
     - 8.551
     - 0.2459
     - 0.132
   * - x_tt_1v98_cold_low
     - tt, 1.98 V, -40 C, res and cap low
     - 32.261
     - 90.449
     - 12
     - 13
     - 10643.7
     - 1.66075
     - 9.427
     - 0.2223
     - 0.187
   * - x_sf_1v62_hot_low
     - sf, 1.62 V, 85 C, res and cap low
     - 32.321
     - 89.839
     - 13
     - 13
     - 790.8
     - 1.78826
     - 9.379
     - 0.2525
     - 0.184
   * - x_sf_1v98_cold_high
     - sf, 1.98 V, -40 C, res and cap high
     - 35.479
     - 91.297
     - 2
     - 2
     - 14119
     - 1.61023
     - 8.264
     - 0.2342
     - 0.43
   * - x_fs_1v62_hot_low
     - fs, 1.62 V, 85 C, res and cap low
     - 40.454
     - 88.621
     - 12
     - 12
     - 256.8
     - 1.88491
     - 9.151
     - 0.2241
     - 0.797
   * - x_fs_1v98_cold_high
     - fs, 1.98 V, -40 C, res and cap high
     - 37.246
     - 90.971
     - 2
     - 2
     - 12687.8
     - 1.70413
     - 8.586
     - 0.2322
     - 0.679
   * - x_ss_1v62_cold_reshigh_caplow
     - ss, 1.62 V, -40 C, res high, cap low
     - 43.047
     - 90.243
     - 6
     - 6
     - 5810.9
     - 1.67381
     - 8.045
     - 0.1878
     - 1.263
   * - x_ss_1v62_hot_reslow_caphigh
     - ss, 1.62 V, 85 C, res low, cap high
     - 34.97
     - 89.45
     - 7
     - 7
     - 335.8
     - 1.87984
     - 9.448
     - 0.2267
     - 0.074
   * - x_ss_1v98_cold_reslow_caphigh
     - ss, 1.98 V, -40 C, res low, cap high
     - 36.4
     - 90.739
     - 7
     - 7
     - 10705.2
     - 1.70994
     - 9.738
     - 0.2099
     - 0.485
   * - x_ss_1v98_hot_reshigh_caplow
     - ss, 1.98 V, 85 C, res high, cap low
     - 31.677
     - 90.412
     - 6
     - 6
     - 5710.7
     - 1.83614
     - 9.094
     - 0.2686
     - 0.178
   * - x_ff_1v62_cold_reslow_caphigh
     - ff, 1.62 V, -40 C, res low, cap high
     - 37.191
     - 90.812
     - 7
     - 7
     - 5774.2
     - 1.63976
     - 8.752
     - 0.2095
     - 0.565
   * - x_ff_1v62_hot_reshigh_caplow
     - ff, 1.62 V, 85 C, res high, cap low
     - 30.65
     - 90.083
     - 6
     - 6
     - 1716.7
     - 1.77861
     - 7.35
     - 0.26
     - 0.241
   * - x_ff_1v98_cold_reshigh_caplow
     - ff, 1.98 V, -40 C, res high, cap low
     - 38.089
     - 90.894
     - 6
     - 6
     - 12792.4
     - 1.60742
     - 7.986
     - 0.2375
     - 0.786
   * - x_ff_1v98_hot_reslow_caphigh
     - ff, 1.98 V, 85 C, res low, cap high
     - 31.958
     - 90.712
     - 7
     - 7
     - 4456.7
     - 1.81819
     - 9.289
     - 0.2963
     - 0.368
   * - x_sf_1v62_hot_reslow_caphigh
     - sf, 1.62 V, 85 C, res low, cap high
     - 33.672
     - 90.259
     - 7
     - 7
     - 817.2
     - 1.80375
     - 9.497
     - 0.2484
     - 0.289
   * - x_sf_1v98_cold_reshigh_caplow
     - sf, 1.98 V, -40 C, res high, cap low
     - 37.627
     - 90.84
     - 6
     - 6
     - 13204.6
     - 1.59504
     - 8.173
     - 0.2326
     - 0.643
   * - x_fs_1v62_hot_reshigh_caplow
     - fs, 1.62 V, 85 C, res high, cap low
     - 44.863
     - 89.306
     - 5
     - 6
     - 683
     - 1.8601
     - 8.238
     - 0.2365
     - 0.805
   * - x_fs_1v98_cold_reslow_caphigh
     - fs, 1.98 V, -40 C, res low, cap high
     - 37.355
     - 90.742
     - 7
     - 7
     - 10267.8
     - 1.72285
     - 9.724
     - 0.2226
     - 0.701

Worst of each column:

- IRR (dB), lowest: 29.416 at x_ff_1v98_hot_high
- phase (deg), farthest from 90: 88.621 at x_fs_1v62_hot_low
- sink r_out (kohm), lowest: 256.8 at x_fs_1v62_hot_low
- LO gate max at 1.98 V (V), highest: 1.88491 at x_fs_1v62_hot_low
- gain (dB), lowest: 7.35 at x_ff_1v62_hot_reshigh_caplow
- RF pair VDS min (V), lowest: 0.1736 at x_ss_1v62_cold_low
- model distance (dB), highest: 1.291 at x_ss_1v62_cold_low

Worst of each column with res and cap apart:

- IRR (dB), lowest: 30.65 at x_ff_1v62_hot_reshigh_caplow
- phase (deg), farthest from 90: 90.894 at x_ff_1v98_cold_reshigh_caplow
- sink r_out (kohm), lowest: 335.8 at x_ss_1v62_hot_reslow_caphigh
- LO gate max at 1.98 V (V), highest: 1.87984 at x_ss_1v62_hot_reslow_caphigh
- gain (dB), lowest: 7.35 at x_ff_1v62_hot_reshigh_caplow
- RF pair VDS min (V), lowest: 0.1878 at x_ss_1v62_cold_reshigh_caplow
- model distance (dB), highest: 1.263 at x_ss_1v62_cold_reshigh_caplow

Worst of each column at the locked corners:

- IRR (dB), lowest: 32.903 at ss_hot_low
- phase (deg), farthest from 90: 91.297 at sf_cold_high
- sink r_out (kohm), lowest: 327.1 at ss_hot_low
- LO gate max at 1.98 V (V), highest: 1.86429 at ss_hot_low
- gain (dB), lowest: 8.151 at ss_cold
- RF pair VDS min (V), lowest: 0.1898 at ss_cold
- model distance (dB), highest: 0.908 at ff_hot

Railed trim codes: none.
