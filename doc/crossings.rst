Crossing corners
================

Written by ``benches/crossings.py`` (``make crossings``) from ``signoff sim benches/crossings.toml irr pair lo_gate`` on the tree of commit c3d0e23, 2026-12-23. Netlist of ifcore: extracted layout. CI does not run these corners.

Each crossing is run with the trim code chosen by the bench's own search at 27 C and 1.8 V for the crossing's process and passives, as at the locked corners.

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
   * - x_ss_1v62_cold_low
     - ss, 1.62 V, -40 C, res and cap low
     - 37.316
     - 89.462
     - 12
     - 12
     - 3636.3
     - 1.7574
     - 9.569
     - 0.1892
   * - x_ss_1v62_cold_high
     - ss, 1.62 V, -40 C, res and cap high
     - 32.127
     - 92.121
     - 3
     - 3
     - 6615.6
     - 1.71711
     - 8.058
     - 0.1906
   * - x_ss_1v62_hot_low
     - ss, 1.62 V, 85 C, res and cap low
     - 32.567
     - 87.962
     - 12
     - 12
     - 245.6
     - 1.91658
     - 9.459
     - 0.224
   * - x_ss_1v62_hot_high
     - ss, 1.62 V, 85 C, res and cap high
     - 31.883
     - 91.675
     - 3
     - 3
     - 1366.5
     - 1.8464
     - 8.322
     - 0.2263
   * - x_ss_1v98_cold_low
     - ss, 1.98 V, -40 C, res and cap low
     - 35.864
     - 89.901
     - 12
     - 12
     - 9236.6
     - 1.7574
     - 10.484
     - 0.2188
   * - x_ss_1v98_cold_high
     - ss, 1.98 V, -40 C, res and cap high
     - 30.54
     - 92.546
     - 3
     - 3
     - 13028.7
     - 1.71711
     - 8.927
     - 0.223
   * - x_ss_1v98_hot_low
     - ss, 1.98 V, 85 C, res and cap low
     - 36.608
     - 89.649
     - 12
     - 12
     - 2617.8
     - 1.91658
     - 10.425
     - 0.2722
   * - x_ss_1v98_hot_high
     - ss, 1.98 V, 85 C, res and cap high
     - 31.062
     - 92.413
     - 3
     - 3
     - 6518.6
     - 1.8464
     - 9.095
     - 0.2689
   * - x_ff_1v62_cold_low
     - ff, 1.62 V, -40 C, res and cap low
     - 41.388
     - 89.792
     - 12
     - 12
     - 5798.4
     - 1.66838
     - 8.957
     - 0.2104
   * - x_ff_1v62_cold_high
     - ff, 1.62 V, -40 C, res and cap high
     - 31.431
     - 92.51
     - 3
     - 3
     - 8974
     - 1.63353
     - 7.18
     - 0.2144
   * - x_ff_1v62_hot_low
     - ff, 1.62 V, 85 C, res and cap low
     - 32.921
     - 89.207
     - 12
     - 12
     - 956.9
     - 1.82355
     - 8.377
     - 0.2518
   * - x_ff_1v62_hot_high
     - ff, 1.62 V, 85 C, res and cap high
     - 30.229
     - 92.126
     - 3
     - 3
     - 3028.7
     - 1.7617
     - 6.977
     - 0.2561
   * - x_ff_1v98_cold_low
     - ff, 1.98 V, -40 C, res and cap low
     - 39.081
     - 90.151
     - 12
     - 12
     - 10640.6
     - 1.66838
     - 9.937
     - 0.2395
   * - x_ff_1v98_cold_high
     - ff, 1.98 V, -40 C, res and cap high
     - 30.259
     - 92.873
     - 3
     - 3
     - 13984
     - 1.63353
     - 8.166
     - 0.2419
   * - x_ff_1v98_hot_low
     - ff, 1.98 V, 85 C, res and cap low
     - 34.102
     - 89.826
     - 12
     - 12
     - 4163.8
     - 1.82355
     - 9.402
     - 0.2973
   * - x_ff_1v98_hot_high
     - ff, 1.98 V, 85 C, res and cap high
     - 29.859
     - 92.591
     - 3
     - 3
     - 8376.5
     - 1.7617
     - 7.833
     - 0.296
   * - x_tt_1v62_hot_high
     - tt, 1.62 V, 85 C, res and cap high
     - 30.948
     - 91.908
     - 3
     - 3
     - 2101.3
     - 1.80446
     - 8.087
     - 0.2475
   * - x_tt_1v98_cold_low
     - tt, 1.98 V, -40 C, res and cap low
     - 37.351
     - 90.011
     - 12
     - 12
     - 9953.6
     - 1.713
     - 10.29
     - 0.2337
   * - x_sf_1v62_hot_low
     - sf, 1.62 V, 85 C, res and cap low
     - 34.459
     - 89.216
     - 12
     - 12
     - 836.9
     - 1.82488
     - 9.436
     - 0.2518
   * - x_sf_1v98_cold_high
     - sf, 1.98 V, -40 C, res and cap high
     - 29.697
     - 92.846
     - 3
     - 3
     - 14149.7
     - 1.6288
     - 8.478
     - 0.2386
   * - x_fs_1v62_hot_low
     - fs, 1.62 V, 85 C, res and cap low
     - 31.438
     - 87.89
     - 12
     - 12
     - 255.2
     - 1.91638
     - 9.336
     - 0.2271
   * - x_fs_1v98_cold_high
     - fs, 1.98 V, -40 C, res and cap high
     - 31.227
     - 92.512
     - 3
     - 3
     - 12800.6
     - 1.72235
     - 8.693
     - 0.2349

Worst of each column:

- IRR (dB), lowest: 29.697 at x_sf_1v98_cold_high
- phase (deg), farthest from 90: 92.873 at x_ff_1v98_cold_high
- sink r_out (kohm), lowest: 245.6 at x_ss_1v62_hot_low
- LO gate max at 1.98 V (V), highest: 1.91658 at x_ss_1v62_hot_low
- gain (dB), lowest: 6.977 at x_ff_1v62_hot_high
- RF pair VDS min (V), lowest: 0.1892 at x_ss_1v62_cold_low

Railed trim codes: none.
