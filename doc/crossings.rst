Crossing corners
================

Written by ``benches/crossings.py`` (``make crossings``) from ``signoff sim benches/crossings.toml irr pair`` on the tree of commit baebd25, 2026-12-23. Netlist of ifcore: extracted layout. CI does not run these corners.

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
     - LO gate max (V)
     - gain (dB)
     - RF pair VDS min (V)
   * - x_ss_1v62_cold_low
     - ss, 1.62 V, -40 C, res and cap low
     - 35.122
     - 89.54
     - 12
     - 12
     - 225.2
     - 1.668
     - 10.09
     - 0.1944
   * - x_ss_1v62_cold_high
     - ss, 1.62 V, -40 C, res and cap high
     - 35.32
     - 90.718
     - 3
     - 3
     - 292.1
     - 1.6271
     - 8.36
     - 0.1991
   * - x_ss_1v62_hot_low
     - ss, 1.62 V, 85 C, res and cap low
     - 35.732
     - 88.556
     - 12
     - 12
     - 78.6
     - 1.8036
     - 10.5
     - 0.2281
   * - x_ss_1v62_hot_high
     - ss, 1.62 V, 85 C, res and cap high
     - 37.064
     - 90.269
     - 3
     - 3
     - 166.8
     - 1.7485
     - 9.011
     - 0.2348
   * - x_ss_1v98_cold_low
     - ss, 1.98 V, -40 C, res and cap low
     - 34.532
     - 89.879
     - 12
     - 12
     - 331.7
     - 1.8127
     - 10.969
     - 0.2237
   * - x_ss_1v98_cold_high
     - ss, 1.98 V, -40 C, res and cap high
     - 33.779
     - 91.047
     - 3
     - 3
     - 371.5
     - 1.7678
     - 9.23
     - 0.2362
   * - x_ss_1v98_hot_low
     - ss, 1.98 V, 85 C, res and cap low
     - 39.586
     - 89.632
     - 12
     - 12
     - 211.7
     - 1.9725
     - 11.254
     - 0.2729
   * - x_ss_1v98_hot_high
     - ss, 1.98 V, 85 C, res and cap high
     - 36.751
     - 90.904
     - 3
     - 3
     - 295.2
     - 1.8973
     - 9.692
     - 0.2745
   * - x_ff_1v62_cold_low
     - ff, 1.62 V, -40 C, res and cap low
     - 37.564
     - 90.039
     - 12
     - 12
     - 256.5
     - 1.5822
     - 9.172
     - 0.2056
   * - x_ff_1v62_cold_high
     - ff, 1.62 V, -40 C, res and cap high
     - 34.482
     - 91.313
     - 3
     - 3
     - 307.5
     - 1.5456
     - 7.243
     - 0.2108
   * - x_ff_1v62_hot_low
     - ff, 1.62 V, 85 C, res and cap low
     - 36.96
     - 89.643
     - 12
     - 12
     - 134.4
     - 1.7271
     - 8.222
     - 0.2531
   * - x_ff_1v62_hot_high
     - ff, 1.62 V, 85 C, res and cap high
     - 34.849
     - 91.093
     - 3
     - 3
     - 215.2
     - 1.6689
     - 6.696
     - 0.252
   * - x_ff_1v98_cold_low
     - ff, 1.98 V, -40 C, res and cap low
     - 36.629
     - 90.277
     - 12
     - 12
     - 326.3
     - 1.7239
     - 10.212
     - 0.239
   * - x_ff_1v98_cold_high
     - ff, 1.98 V, -40 C, res and cap high
     - 33.334
     - 91.554
     - 3
     - 3
     - 354.2
     - 1.6844
     - 8.293
     - 0.2468
   * - x_ff_1v98_hot_low
     - ff, 1.98 V, 85 C, res and cap low
     - 37.64
     - 90.169
     - 12
     - 12
     - 234.4
     - 1.8805
     - 9.035
     - 0.2954
   * - x_ff_1v98_hot_high
     - ff, 1.98 V, 85 C, res and cap high
     - 34.259
     - 91.505
     - 3
     - 3
     - 299.4
     - 1.8135
     - 7.487
     - 0.2942
   * - x_tt_1v62_hot_high
     - tt, 1.62 V, 85 C, res and cap high
     - 35.927
     - 90.641
     - 3
     - 3
     - 192.4
     - 1.7094
     - 8.324
     - 0.2435
   * - x_tt_1v98_cold_low
     - tt, 1.98 V, -40 C, res and cap low
     - 35.628
     - 90.054
     - 12
     - 12
     - 330.5
     - 1.7686
     - 10.74
     - 0.2333
   * - x_sf_1v62_hot_low
     - sf, 1.62 V, 85 C, res and cap low
     - 39.731
     - 89.659
     - 12
     - 12
     - 131
     - 1.7247
     - 9.77
     - 0.2445
   * - x_sf_1v98_cold_high
     - sf, 1.98 V, -40 C, res and cap high
     - 32.057
     - 91.547
     - 3
     - 3
     - 370.1
     - 1.6795
     - 8.698
     - 0.2411
   * - x_fs_1v62_hot_low
     - fs, 1.62 V, 85 C, res and cap low
     - 34.061
     - 88.465
     - 12
     - 12
     - 78.8
     - 1.8066
     - 9.925
     - 0.2334
   * - x_fs_1v98_cold_high
     - fs, 1.98 V, -40 C, res and cap high
     - 35.72
     - 90.988
     - 3
     - 3
     - 355.7
     - 1.7733
     - 8.965
     - 0.2476

Worst of each column:

- IRR (dB), lowest: 32.057 at x_sf_1v98_cold_high
- phase (deg), farthest from 90: 91.554 at x_ff_1v98_cold_high
- sink r_out (kohm), lowest: 78.6 at x_ss_1v62_hot_low
- LO gate max (V), highest: 1.9725 at x_ss_1v98_hot_low
- gain (dB), lowest: 6.696 at x_ff_1v62_hot_high
- RF pair VDS min (V), lowest: 0.1944 at x_ss_1v62_cold_low

Railed trim codes: none.
