Crossing corners
================

Written by ``benches/crossings.py`` (``make crossings``) from ``signoff sim benches/crossings.toml irr pair lo_gate`` on the tree of commit 7f4fabf, 2026-12-24. Netlist of ifcore: extracted layout. CI does not run these corners.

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
     - 39.315
     - 90.562
     - 6
     - 6
     - 5381.7
     - 1.74554
     - 9.058
     - 0.2463
     - 0.897
   * - ss_cold
     - ss, 1.62 V, -40 C, res and cap high
     - 37.435
     - 90.705
     - 2
     - 2
     - 6154.9
     - 1.68899
     - 8.092
     - 0.1898
     - 0.496
   * - ff_hot
     - ff, 1.98 V, 85 C, res and cap low
     - 32.457
     - 90.303
     - 13
     - 13
     - 4277.9
     - 1.80242
     - 9.189
     - 0.2944
     - 0.286
   * - ss_hot_low
     - ss, 1.62 V, 85 C, res and cap low
     - 34.659
     - 89.021
     - 13
     - 13
     - 327.1
     - 1.86429
     - 9.283
     - 0.2245
     - 0.066
   * - sf_cold_high
     - sf, 1.98 V, -40 C, res and cap high
     - 34.044
     - 91.298
     - 2
     - 2
     - 14119
     - 1.61023
     - 8.205
     - 0.2342
     - 0.311
   * - x_ss_1v62_cold_low
     - ss, 1.62 V, -40 C, res and cap low
     - 40.025
     - 90.057
     - 13
     - 13
     - 4009.8
     - 1.69463
     - 9.13
     - 0.1736
     - 0.524
   * - x_ss_1v62_cold_high
     - ss, 1.62 V, -40 C, res and cap high
     - 37.435
     - 90.705
     - 2
     - 2
     - 6154.9
     - 1.68899
     - 8.092
     - 0.1898
     - 0.496
   * - x_ss_1v62_hot_low
     - ss, 1.62 V, 85 C, res and cap low
     - 34.659
     - 89.021
     - 13
     - 13
     - 327.1
     - 1.86429
     - 9.283
     - 0.2245
     - 0.066
   * - x_ss_1v62_hot_high
     - ss, 1.62 V, 85 C, res and cap high
     - 32.649
     - 90.102
     - 2
     - 2
     - 900.3
     - 1.85151
     - 8.601
     - 0.2373
     - 0.195
   * - x_ss_1v98_cold_low
     - ss, 1.98 V, -40 C, res and cap low
     - 38.18
     - 90.319
     - 13
     - 13
     - 10342.1
     - 1.69463
     - 9.648
     - 0.2076
     - 0.577
   * - x_ss_1v98_cold_high
     - ss, 1.98 V, -40 C, res and cap high
     - 35.704
     - 90.989
     - 2
     - 2
     - 13301.1
     - 1.68899
     - 8.593
     - 0.2188
     - 0.421
   * - x_ss_1v98_hot_low
     - ss, 1.98 V, 85 C, res and cap low
     - 34.341
     - 90.202
     - 13
     - 13
     - 3369.2
     - 1.86429
     - 9.994
     - 0.264
     - 0.247
   * - x_ss_1v98_hot_high
     - ss, 1.98 V, 85 C, res and cap high
     - 32.285
     - 90.888
     - 2
     - 2
     - 6045.1
     - 1.85151
     - 9.145
     - 0.2703
     - 0.239
   * - x_ff_1v62_cold_low
     - ff, 1.62 V, -40 C, res and cap low
     - 40.239
     - 90.4
     - 13
     - 13
     - 5571.5
     - 1.62452
     - 8.666
     - 0.2077
     - 0.945
   * - x_ff_1v62_cold_high
     - ff, 1.62 V, -40 C, res and cap high
     - 35.625
     - 91.102
     - 2
     - 2
     - 7873.2
     - 1.62264
     - 7.414
     - 0.2162
     - 0.405
   * - x_ff_1v62_hot_low
     - ff, 1.62 V, 85 C, res and cap low
     - 32.852
     - 89.736
     - 13
     - 13
     - 786.1
     - 1.80242
     - 8.362
     - 0.2518
     - 0.247
   * - x_ff_1v62_hot_high
     - ff, 1.62 V, 85 C, res and cap high
     - 31.505
     - 90.529
     - 2
     - 2
     - 1801.7
     - 1.79427
     - 7.447
     - 0.2626
     - 0.325
   * - x_ff_1v98_cold_low
     - ff, 1.98 V, -40 C, res and cap low
     - 38.793
     - 90.627
     - 13
     - 13
     - 10994
     - 1.62452
     - 9.255
     - 0.2291
     - 0.913
   * - x_ff_1v98_cold_high
     - ff, 1.98 V, -40 C, res and cap high
     - 34.635
     - 91.35
     - 2
     - 2
     - 13659.1
     - 1.62264
     - 8.028
     - 0.2391
     - 0.379
   * - x_ff_1v98_hot_low
     - ff, 1.98 V, 85 C, res and cap low
     - 32.457
     - 90.303
     - 13
     - 13
     - 4277.9
     - 1.80242
     - 9.189
     - 0.2944
     - 0.286
   * - x_ff_1v98_hot_high
     - ff, 1.98 V, 85 C, res and cap high
     - 31.157
     - 90.999
     - 2
     - 2
     - 7087.3
     - 1.79427
     - 8.118
     - 0.3009
     - 0.275
   * - x_tt_1v62_hot_high
     - tt, 1.62 V, 85 C, res and cap high
     - 31.908
     - 90.33
     - 2
     - 2
     - 1269.3
     - 1.82482
     - 8.491
     - 0.2459
     - 0.18
   * - x_tt_1v98_cold_low
     - tt, 1.98 V, -40 C, res and cap low
     - 38.596
     - 90.45
     - 13
     - 13
     - 10643.7
     - 1.66075
     - 9.539
     - 0.2223
     - 0.775
   * - x_sf_1v62_hot_low
     - sf, 1.62 V, 85 C, res and cap low
     - 33.985
     - 89.84
     - 13
     - 13
     - 790.8
     - 1.78826
     - 9.344
     - 0.2525
     - 0.247
   * - x_sf_1v98_cold_high
     - sf, 1.98 V, -40 C, res and cap high
     - 34.044
     - 91.298
     - 2
     - 2
     - 14119
     - 1.61023
     - 8.205
     - 0.2342
     - 0.311
   * - x_fs_1v62_hot_low
     - fs, 1.62 V, 85 C, res and cap low
     - 33.44
     - 88.629
     - 13
     - 13
     - 256.8
     - 1.88491
     - 9.263
     - 0.2241
     - 0.107
   * - x_fs_1v98_cold_high
     - fs, 1.98 V, -40 C, res and cap high
     - 36.409
     - 90.972
     - 2
     - 2
     - 12687.8
     - 1.70413
     - 8.527
     - 0.2322
     - 0.564
   * - x_ss_1v62_cold_reshigh_caplow
     - ss, 1.62 V, -40 C, res high, cap low
     - 39.255
     - 90.247
     - 6
     - 6
     - 5810.9
     - 1.67381
     - 7.998
     - 0.1878
     - 0.55
   * - x_ss_1v62_hot_reslow_caphigh
     - ss, 1.62 V, 85 C, res low, cap high
     - 38.148
     - 89.447
     - 7
     - 7
     - 335.8
     - 1.87984
     - 9.403
     - 0.2267
     - 0.11
   * - x_ss_1v98_cold_reslow_caphigh
     - ss, 1.98 V, -40 C, res low, cap high
     - 34.16
     - 90.74
     - 7
     - 7
     - 10705.2
     - 1.70994
     - 9.694
     - 0.2099
     - 0.294
   * - x_ss_1v98_hot_reshigh_caplow
     - ss, 1.98 V, 85 C, res high, cap low
     - 33.65
     - 90.414
     - 6
     - 6
     - 5710.7
     - 1.83614
     - 9.047
     - 0.2686
     - 0.265
   * - x_ff_1v62_cold_reslow_caphigh
     - ff, 1.62 V, -40 C, res low, cap high
     - 35.279
     - 90.813
     - 7
     - 7
     - 5774.2
     - 1.63976
     - 8.709
     - 0.2095
     - 0.368
   * - x_ff_1v62_hot_reshigh_caplow
     - ff, 1.62 V, 85 C, res high, cap low
     - 32.439
     - 90.086
     - 6
     - 6
     - 1716.7
     - 1.77861
     - 7.303
     - 0.26
     - 0.329
   * - x_ff_1v98_cold_reshigh_caplow
     - ff, 1.98 V, -40 C, res high, cap low
     - 36.619
     - 90.895
     - 6
     - 6
     - 12792.4
     - 1.60742
     - 7.94
     - 0.2375
     - 0.57
   * - x_ff_1v98_hot_reslow_caphigh
     - ff, 1.98 V, 85 C, res low, cap high
     - 33.677
     - 90.714
     - 7
     - 7
     - 4456.7
     - 1.81819
     - 9.244
     - 0.2963
     - 0.484
   * - x_sf_1v62_hot_reslow_caphigh
     - sf, 1.62 V, 85 C, res low, cap high
     - 35.999
     - 90.26
     - 7
     - 7
     - 817.2
     - 1.80375
     - 9.452
     - 0.2484
     - 0.444
   * - x_sf_1v98_cold_reshigh_caplow
     - sf, 1.98 V, -40 C, res high, cap low
     - 35.618
     - 90.842
     - 6
     - 6
     - 13204.6
     - 1.59504
     - 8.126
     - 0.2326
     - 0.41
   * - x_fs_1v62_hot_reshigh_caplow
     - fs, 1.62 V, 85 C, res high, cap low
     - 32.274
     - 89.306
     - 6
     - 6
     - 683
     - 1.8601
     - 8.392
     - 0.2365
     - 0.135
   * - x_fs_1v98_cold_reslow_caphigh
     - fs, 1.98 V, -40 C, res low, cap high
     - 35.164
     - 90.743
     - 7
     - 7
     - 10267.8
     - 1.72285
     - 9.68
     - 0.2226
     - 0.433

Worst of each column:

- IRR (dB), lowest: 31.157 at x_ff_1v98_hot_high
- phase (deg), farthest from 90: 88.629 at x_fs_1v62_hot_low
- sink r_out (kohm), lowest: 256.8 at x_fs_1v62_hot_low
- LO gate max at 1.98 V (V), highest: 1.88491 at x_fs_1v62_hot_low
- gain (dB), lowest: 7.303 at x_ff_1v62_hot_reshigh_caplow
- RF pair VDS min (V), lowest: 0.1736 at x_ss_1v62_cold_low
- model distance (dB), highest: 0.945 at x_ff_1v62_cold_low

Worst of each column with res and cap apart:

- IRR (dB), lowest: 32.274 at x_fs_1v62_hot_reshigh_caplow
- phase (deg), farthest from 90: 90.895 at x_ff_1v98_cold_reshigh_caplow
- sink r_out (kohm), lowest: 335.8 at x_ss_1v62_hot_reslow_caphigh
- LO gate max at 1.98 V (V), highest: 1.87984 at x_ss_1v62_hot_reslow_caphigh
- gain (dB), lowest: 7.303 at x_ff_1v62_hot_reshigh_caplow
- RF pair VDS min (V), lowest: 0.1878 at x_ss_1v62_cold_reshigh_caplow
- model distance (dB), highest: 0.57 at x_ff_1v98_cold_reshigh_caplow

Worst of each column at the locked corners:

- IRR (dB), lowest: 32.457 at ff_hot
- phase (deg), farthest from 90: 91.298 at sf_cold_high
- sink r_out (kohm), lowest: 327.1 at ss_hot_low
- LO gate max at 1.98 V (V), highest: 1.86429 at ss_hot_low
- gain (dB), lowest: 8.092 at ss_cold
- RF pair VDS min (V), lowest: 0.1898 at ss_cold
- model distance (dB), highest: 0.897 at tt

Mismatch at x_ff_1v98_hot_high, the crossing with the lowest image rejection, from ``signoff sim benches/crossings.toml model --corner x_ff_1v98_hot_high --samples 30``:

- irr_model_mismatch (image rejection of each sample, model of the held-switch .ac): lowest 29.593 dB of 30 values
- irr_lo_error_budget (the same with 1 deg of LO quadrature error, nominal sample): lowest 29.196 dB of 1 value

Railed trim codes: none.
