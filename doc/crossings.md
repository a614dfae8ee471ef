# Crossing runs

Each block's shortest testbench, run once at the crossings of the specification's supply,
temperature and process ranges, with the netlists of the sign-off configuration (both
integrators' leaves extracted from their layouts, the quantizer, bias and logic schematic) and
its rows that hold at every corner. Misses are kept. Made by `python3 benches/crossings.py -j 6`.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| sf_cold | sf | 1.7 | -40 | typical |
| fs_cold | fs | 1.7 | -40 | typical |
| ff_hot_lv | ff | 1.7 | 125 | typical |
| ss_cold_rclow | ss | 1.7 | -40 | low |
| ff_hot_rchigh | ff | 1.9 | 125 | high |

## settle (int1 (sc1, ota1, sre1, cmfb1))

| Corner | Rows | Figures |
|---|---|---|
| sf_cold | settling_input_cm: met on the schematic: 82.3634 ns (at most 150) at sf_cold incm=0.1; 2 values from 80.981 to 82.363<br>settling: met on the schematic: 77.9076 ns (at most 150) at sf_cold<br>sre_static: met on the schematic: 4.426355 % (at most 10) at sf_cold | step_v = 0.7998, settle_ns = 77.91, ota_idle_ua = 208.1, sre_idle_ua = 9.212, sre_static_pct = 4.426, sre_residual_na = 0.02691, vod_before = -0.4001, vod_after = 0.3998<br>incm_-0.1: step_v = 0.7999, settle_ns = 80.98, ota_idle_ua = 208.2, sre_idle_ua = 8.19, sre_static_pct = 3.933, sre_residual_na = 0.01547, vod_before = -0.3999, vod_after = 0.4001<br>incm_0.1: step_v = 0.7996, settle_ns = 82.36, ota_idle_ua = 207.9, sre_idle_ua = 9.221, sre_static_pct = 4.435, sre_residual_na = 0.008888, vod_before = -0.4003, vod_after = 0.3995 |
| fs_cold | settling_input_cm: met on the schematic: 63.0767 ns (at most 150) at fs_cold incm=0.1; 2 values from 50.913 to 63.077<br>settling: met on the schematic: 51.5644 ns (at most 150) at fs_cold<br>sre_static: met on the schematic: 4.475448 % (at most 10) at fs_cold | step_v = 0.7999, settle_ns = 51.56, ota_idle_ua = 227.6, sre_idle_ua = 10.19, sre_static_pct = 4.475, sre_residual_na = 0.02719, vod_before = -0.4004, vod_after = 0.3997<br>incm_-0.1: step_v = 0.8, settle_ns = 50.91, ota_idle_ua = 227.8, sre_idle_ua = 10.53, sre_static_pct = 4.624, sre_residual_na = 0.03618, vod_before = -0.4002, vod_after = 0.4<br>incm_0.1: step_v = 0.7997, settle_ns = 63.08, ota_idle_ua = 227.1, sre_idle_ua = 9.209, sre_static_pct = 4.056, sre_residual_na = 0.02464, vod_before = -0.4006, vod_after = 0.3993 |
| ff_hot_lv | settling_input_cm: met on the schematic: 56.0385 ns (at most 150) at ff_hot_lv incm=0.1; 2 values from 54.005 to 56.038<br>settling: met on the schematic: 54.3719 ns (at most 150) at ff_hot_lv<br>sre_static: met on the schematic: 4.712429 % (at most 10) at ff_hot_lv | step_v = 0.7965, settle_ns = 54.37, ota_idle_ua = 296.3, sre_idle_ua = 13.96, sre_static_pct = 4.712, sre_residual_na = 3.019, vod_before = -0.3996, vod_after = 0.3971<br>incm_-0.1: step_v = 0.7981, settle_ns = 54.01, ota_idle_ua = 296.4, sre_idle_ua = 14.12, sre_static_pct = 4.763, sre_residual_na = 2.756, vod_before = -0.3992, vod_after = 0.399<br>incm_0.1: step_v = 0.7928, settle_ns = 56.04, ota_idle_ua = 296.1, sre_idle_ua = 13.52, sre_static_pct = 4.564, sre_residual_na = 3.42, vod_before = -0.4002, vod_after = 0.3928 |
| ss_cold_rclow | settling_input_cm: met on the schematic: 59.7114 ns (at most 150) at ss_cold_rclow incm=0.1; 2 values from 55.335 to 59.711<br>settling: met on the schematic: 47.1605 ns (at most 150) at ss_cold_rclow<br>sre_static: met on the schematic: 4.193046 % (at most 10) at ss_cold_rclow | step_v = 0.7997, settle_ns = 47.16, ota_idle_ua = 297.2, sre_idle_ua = 12.46, sre_static_pct = 4.193, sre_residual_na = 0.01024, vod_before = -0.4001, vod_after = 0.3997<br>incm_-0.1: step_v = 0.7999, settle_ns = 55.33, ota_idle_ua = 297.5, sre_idle_ua = 12.13, sre_static_pct = 4.079, sre_residual_na = 0.008801, vod_before = -0.3999, vod_after = 0.4001<br>incm_0.1: step_v = 0.7996, settle_ns = 59.71, ota_idle_ua = 296.6, sre_idle_ua = 11.44, sre_static_pct = 3.857, sre_residual_na = 0.04659, vod_before = -0.4003, vod_after = 0.3994 |
| ff_hot_rchigh | settling_input_cm: met on the schematic: 64.5166 ns (at most 150) at ff_hot_rchigh incm=0.1; 2 values from 60.949 to 64.517<br>settling: met on the schematic: 62.2807 ns (at most 150) at ff_hot_rchigh<br>sre_static: met on the schematic: 4.78276 % (at most 10) at ff_hot_rchigh | step_v = 0.7999, settle_ns = 62.28, ota_idle_ua = 249.9, sre_idle_ua = 11.95, sre_static_pct = 4.783, sre_residual_na = 3.138, vod_before = -0.4004, vod_after = 0.3996<br>incm_-0.1: step_v = 0.8, settle_ns = 60.95, ota_idle_ua = 250, sre_idle_ua = 12.06, sre_static_pct = 4.824, sre_residual_na = 2.948, vod_before = -0.4002, vod_after = 0.4<br>incm_0.1: step_v = 0.7994, settle_ns = 64.52, ota_idle_ua = 249.8, sre_idle_ua = 11.7, sre_static_pct = 4.683, sre_residual_na = 3.428, vod_before = -0.4006, vod_after = 0.399 |

## loop1 (int1 (sc1, ota1, sre1, cmfb1))

| Corner | Rows | Figures |
|---|---|---|
| sf_cold | pm_int1_dm: met on the schematic: 73.886 deg (at least 60) at sf_cold<br>pm_int1_cm: met on the schematic: 89.123 deg (at least 50) at sf_cold | pm_dm_p1_deg = 73.89, pm_dm_p1_unity_mhz = 61.76, pm_dm_p2_deg = 89.06, pm_dm_p2_unity_mhz = 34.05, pm_dm_rst_peak_db = -22.67, pm_dm_deg = 73.89, pm_cm_p1_deg = 92.71, pm_cm_p1_unity_mhz = 8.667, pm_cm_p2_deg = 89.12, pm_cm_p2_unity_mhz = 8.521, pm_cm_rst_peak_db = -24.88, pm_cm_deg = 89.12 |
| fs_cold | pm_int1_dm: met on the schematic: 72.942 deg (at least 60) at fs_cold<br>pm_int1_cm: met on the schematic: 88.016 deg (at least 50) at fs_cold | pm_dm_p1_deg = 72.94, pm_dm_p1_unity_mhz = 69.75, pm_dm_p2_deg = 90.51, pm_dm_p2_unity_mhz = 39.28, pm_dm_rst_peak_db = -12.16, pm_dm_deg = 72.94, pm_cm_p1_deg = 93.92, pm_cm_p1_unity_mhz = 10.45, pm_cm_p2_deg = 88.02, pm_cm_p2_unity_mhz = 9.434, pm_cm_rst_peak_db = -16.01, pm_cm_deg = 88.02 |
| ff_hot_lv | pm_int1_dm: met on the schematic: 74.786 deg (at least 60) at ff_hot_lv<br>pm_int1_cm: met on the schematic: 89.94 deg (at least 50) at ff_hot_lv | pm_dm_p1_deg = 74.79, pm_dm_p1_unity_mhz = 57.69, pm_dm_p2_deg = 89.41, pm_dm_p2_unity_mhz = 31.54, pm_dm_rst_peak_db = -26.8, pm_dm_deg = 74.79, pm_cm_p1_deg = 93.16, pm_cm_p1_unity_mhz = 8.488, pm_cm_p2_deg = 89.94, pm_cm_p2_unity_mhz = 8.106, pm_cm_rst_peak_db = -35.17, pm_cm_deg = 89.94 |
| ss_cold_rclow | pm_int1_dm: met on the schematic: 70.623 deg (at least 60) at ss_cold_rclow<br>pm_int1_cm: met on the schematic: 85.86 deg (at least 50) at ss_cold_rclow | pm_dm_p1_deg = 70.62, pm_dm_p1_unity_mhz = 92.43, pm_dm_p2_deg = 91.55, pm_dm_p2_unity_mhz = 57.39, pm_dm_rst_peak_db = -11.02, pm_dm_deg = 70.62, pm_cm_p1_deg = 94.95, pm_cm_p1_unity_mhz = 12.83, pm_cm_p2_deg = 85.86, pm_cm_p2_unity_mhz = 11.33, pm_cm_rst_peak_db = -14.6, pm_cm_deg = 85.86 |
| ff_hot_rchigh | pm_int1_dm: met on the schematic: 75.546 deg (at least 60) at ff_hot_rchigh<br>pm_int1_cm: met on the schematic: 89.969 deg (at least 50) at ff_hot_rchigh | pm_dm_p1_deg = 75.55, pm_dm_p1_unity_mhz = 47.24, pm_dm_p2_deg = 88.12, pm_dm_p2_unity_mhz = 24.89, pm_dm_rst_peak_db = -36.51, pm_dm_deg = 75.55, pm_cm_p1_deg = 92.6, pm_cm_p1_unity_mhz = 7.576, pm_cm_p2_deg = 89.97, pm_cm_p2_unity_mhz = 7.085, pm_cm_rst_peak_db = -42.02, pm_cm_deg = 89.97 |

## gain (ota1)

| Corner | Rows | Figures |
|---|---|---|
| sf_cold | ota1_gain: met on the schematic: 68.6148 dB (at least 66) at sf_cold | gain_db = 68.61 |
| fs_cold | ota1_gain: met on the schematic: 69.8768 dB (at least 66) at fs_cold | gain_db = 69.88 |
| ff_hot_lv | ota1_gain: missed on the schematic: 52.8961 dB (at least 66) at ff_hot_lv | gain_db = 52.9 |
| ss_cold_rclow | ota1_gain: met on the schematic: 68.1956 dB (at least 66) at ss_cold_rclow | gain_db = 68.2 |
| ff_hot_rchigh | ota1_gain: met on the schematic: 67.3908 dB (at least 66) at ff_hot_rchigh | gain_db = 67.39 |

## loop2 (int2 (sc2, ota2, cmfb2))

| Corner | Rows | Figures |
|---|---|---|
| sf_cold | pm_int2_cm: met on the schematic: 86.645 deg (at least 50) at sf_cold<br>pm_int2_dm: met on the schematic: 77.669 deg (at least 60) at sf_cold | pm_dm_p1_deg = 77.67, pm_dm_p1_unity_mhz = 43.68, pm_dm_p2_deg = 90.54, pm_dm_p2_unity_mhz = 17.78, pm_dm_reset_peak_db = -32.5, pm_dm_deg = 77.67, pm_cm_p1_deg = 86.64, pm_cm_p1_unity_mhz = 20.6, pm_cm_p2_deg = 89.27, pm_cm_p2_unity_mhz = 13.74, pm_cm_reset_peak_db = -25.36, pm_cm_deg = 86.64 |
| fs_cold | pm_int2_cm: met on the schematic: 85.595 deg (at least 50) at fs_cold<br>pm_int2_dm: met on the schematic: 79.889 deg (at least 60) at fs_cold | pm_dm_p1_deg = 79.89, pm_dm_p1_unity_mhz = 42.38, pm_dm_p2_deg = 94.47, pm_dm_p2_unity_mhz = 17.29, pm_dm_reset_peak_db = -21.82, pm_dm_deg = 79.89, pm_cm_p1_deg = 85.59, pm_cm_p1_unity_mhz = 26.54, pm_cm_p2_deg = 90.42, pm_cm_p2_unity_mhz = 16.72, pm_cm_reset_peak_db = -15.57, pm_cm_deg = 85.59 |
| ff_hot_lv | pm_int2_cm: met on the schematic: 86.865 deg (at least 50) at ff_hot_lv<br>pm_int2_dm: met on the schematic: 76.932 deg (at least 60) at ff_hot_lv | pm_dm_p1_deg = 76.93, pm_dm_p1_unity_mhz = 46.49, pm_dm_p2_deg = 89.77, pm_dm_p2_unity_mhz = 18.64, pm_dm_reset_peak_db = -38.91, pm_dm_deg = 76.93, pm_cm_p1_deg = 86.86, pm_cm_p1_unity_mhz = 21.56, pm_cm_p2_deg = 89.21, pm_cm_p2_unity_mhz = 13.54, pm_cm_reset_peak_db = -36.19, pm_cm_deg = 86.86 |
| ss_cold_rclow | pm_int2_cm: met on the schematic: 84.985 deg (at least 50) at ss_cold_rclow<br>pm_int2_dm: met on the schematic: 79.083 deg (at least 60) at ss_cold_rclow | pm_dm_p1_deg = 79.08, pm_dm_p1_unity_mhz = 53.38, pm_dm_p2_deg = 99.82, pm_dm_p2_unity_mhz = 24.69, pm_dm_reset_peak_db = -20.41, pm_dm_deg = 79.08, pm_cm_p1_deg = 84.98, pm_cm_p1_unity_mhz = 35.16, pm_cm_p2_deg = 92.75, pm_cm_p2_unity_mhz = 23.77, pm_cm_reset_peak_db = -12.88, pm_cm_deg = 84.98 |
| ff_hot_rchigh | pm_int2_cm: met on the schematic: 86.973 deg (at least 50) at ff_hot_rchigh<br>pm_int2_dm: met on the schematic: 77.628 deg (at least 60) at ff_hot_rchigh | pm_dm_p1_deg = 77.63, pm_dm_p1_unity_mhz = 39.88, pm_dm_p2_deg = 88.6, pm_dm_p2_unity_mhz = 15.23, pm_dm_reset_peak_db = -50.71, pm_dm_deg = 77.63, pm_cm_p1_deg = 86.97, pm_cm_p1_unity_mhz = 18.86, pm_cm_p2_deg = 88.92, pm_cm_p2_unity_mhz = 11.4, pm_cm_reset_peak_db = -43.74, pm_cm_deg = 86.97 |

## quant (quant)

| Corner | Rows | Figures |
|---|---|---|
| sf_cold | quant_decision: met on the schematic: 1.846 ns (at most 20) at sf_cold | tc4 = 1.964e-06, tc6 = 2.94e-06, tc8 = 3.917e-06, tc10 = 4.893e-06, tq4 = 1.965e-06, tq6 = 2.942e-06, tq8 = 3.919e-06, tq10 = 4.895e-06, qh5 = 1.7, ql7 = 5.147e-07, qh9 = 1.7, ql11 = 5.148e-07, qr1 = -8.06e-06, qr2 = 6.715e-06, qbr1 = 1.7, qbr2 = 1.7, dm_before = 0.001, cm_before = 0.9, tup = 1.759e-05, tdown = 4.2e-05, trip_up = 0.000241, trip_down = -0.0002421, t_decide_ns = 1.846, q_high = 1.7, q_low = 5.148e-07, q_rst = 6.715e-06, qb_rst = 1.7, iq_ua = 0.162, kick_dm_mv = 3.748, kick_cm_mv = 29.81, trip_up_mv = 0.241, trip_down_mv = -0.2421, offset_mv = -0.000512, hysteresis_mv = 0.4831 |
| fs_cold | quant_decision: met on the schematic: 2.04 ns (at most 20) at fs_cold | tc4 = 1.964e-06, tc6 = 2.94e-06, tc8 = 3.917e-06, tc10 = 4.893e-06, tq4 = 1.966e-06, tq6 = 2.942e-06, tq8 = 3.919e-06, tq10 = 4.895e-06, qh5 = 1.7, ql7 = 5.98e-07, qh9 = 1.7, ql11 = 5.982e-07, qr1 = -6.111e-06, qr2 = 1.89e-05, qbr1 = 1.7, qbr2 = 1.7, dm_before = 0.001, cm_before = 0.9, tup = 1.759e-05, tdown = 4.2e-05, trip_up = 0.0002402, trip_down = -0.0002415, t_decide_ns = 2.04, q_high = 1.7, q_low = 5.982e-07, q_rst = 1.89e-05, qb_rst = 1.7, iq_ua = 0.1644, kick_dm_mv = 4.937, kick_cm_mv = 22.72, trip_up_mv = 0.2402, trip_down_mv = -0.2415, offset_mv = -0.0006473, hysteresis_mv = 0.4818 |
| ff_hot_lv | quant_decision: met on the schematic: 1.557 ns (at most 20) at ff_hot_lv | tc4 = 1.964e-06, tc6 = 2.94e-06, tc8 = 3.917e-06, tc10 = 4.893e-06, tq4 = 1.965e-06, tq6 = 2.942e-06, tq8 = 3.918e-06, tq10 = 4.895e-06, qh5 = 1.7, ql7 = 9.77e-05, qh9 = 1.7, ql11 = 9.77e-05, qr1 = 0.0002465, qr2 = 0.0002218, qbr1 = 1.7, qbr2 = 1.7, dm_before = 0.001, cm_before = 0.9, tup = 1.759e-05, tdown = 4.2e-05, trip_up = 0.0002389, trip_down = -0.0002402, t_decide_ns = 1.557, q_high = 1.7, q_low = 9.77e-05, q_rst = 0.0002465, qb_rst = 1.7, iq_ua = 0.2804, kick_dm_mv = 6.58, kick_cm_mv = 31.1, trip_up_mv = 0.2389, trip_down_mv = -0.2402, offset_mv = -0.0006465, hysteresis_mv = 0.4791 |
| ss_cold_rclow | quant_decision: met on the schematic: 2.246 ns (at most 20) at ss_cold_rclow | tc4 = 1.964e-06, tc6 = 2.94e-06, tc8 = 3.917e-06, tc10 = 4.893e-06, tq4 = 1.966e-06, tq6 = 2.942e-06, tq8 = 3.919e-06, tq10 = 4.896e-06, qh5 = 1.7, ql7 = 6.918e-07, qh9 = 1.7, ql11 = 6.92e-07, qr1 = 8.263e-06, qr2 = 1.892e-06, qbr1 = 1.7, qbr2 = 1.7, dm_before = 0.001, cm_before = 0.9, tup = 1.759e-05, tdown = 4.201e-05, trip_up = 0.0002399, trip_down = -0.0002419, t_decide_ns = 2.246, q_high = 1.7, q_low = 6.92e-07, q_rst = 8.263e-06, qb_rst = 1.7, iq_ua = 0.1642, kick_dm_mv = 4.168, kick_cm_mv = 24.33, trip_up_mv = 0.2399, trip_down_mv = -0.2419, offset_mv = -0.00102, hysteresis_mv = 0.4818 |
| ff_hot_rchigh | quant_decision: met on the schematic: 1.342 ns (at most 20) at ff_hot_rchigh | tc4 = 1.964e-06, tc6 = 2.94e-06, tc8 = 3.917e-06, tc10 = 4.893e-06, tq4 = 1.965e-06, tq6 = 2.942e-06, tq8 = 3.918e-06, tq10 = 4.895e-06, qh5 = 1.9, ql7 = 0.000105, qh9 = 1.9, ql11 = 0.000105, qr1 = 0.0002796, qr2 = 0.0003016, qbr1 = 1.9, qbr2 = 1.9, dm_before = 0.001, cm_before = 0.9, tup = 1.759e-05, tdown = 4.2e-05, trip_up = 0.0002384, trip_down = -0.0002394, t_decide_ns = 1.342, q_high = 1.9, q_low = 0.000105, q_rst = 0.0003016, qb_rst = 1.9, iq_ua = 0.3259, kick_dm_mv = 11.59, kick_cm_mv = 33.12, trip_up_mv = 0.2384, trip_down_mv = -0.2394, offset_mv = -0.000508, hysteresis_mv = 0.4778 |

## startup (bias)

| Corner | Rows | Figures |
|---|---|---|
| sf_cold | bias_startup: met on the schematic: 3.3475 us (at most 10) at sf_cold | f1 = 9.51e-06, f2 = 7.002e-06, f3 = 8.006e-06, fv = 0.7719, fdd = -4.218e-05, fst = 0.00135, vbase = 0.7719, v100 = 0.7737, vend = 0.7719, start_us = 3.348, ib_ota1_ua = 9.51, ib_sre1_ua = 7.002, ib_ota2_ua = 8.006, vcmi_v = 0.7719, idd_ua = 42.18, vst_v = 0.00135, kick_mv = 16.76, kick_100ns_mv = 1.808, vcmi_p1_end_v = 0.7719 |
| fs_cold | bias_startup: met on the schematic: 1.7225 us (at most 10) at fs_cold | f1 = 1.034e-05, f2 = 7.623e-06, f3 = 8.709e-06, fv = 0.7768, fdd = -4.761e-05, fst = 0.004138, vbase = 0.7768, v100 = 0.7777, vend = 0.7768, start_us = 1.722, ib_ota1_ua = 10.34, ib_sre1_ua = 7.623, ib_ota2_ua = 8.709, vcmi_v = 0.7768, idd_ua = 47.61, vst_v = 0.004138, kick_mv = 14.3, kick_100ns_mv = 0.8372, vcmi_p1_end_v = 0.7768 |
| ff_hot_lv | bias_startup: met on the schematic: 2.0775 us (at most 10) at ff_hot_lv | f1 = 1.302e-05, f2 = 9.61e-06, f3 = 1.098e-05, fv = 0.7788, fdd = -6.169e-05, fst = 0.007444, vbase = 0.7788, v100 = 0.7794, vend = 0.7788, start_us = 2.078, ib_ota1_ua = 13.02, ib_sre1_ua = 9.61, ib_ota2_ua = 10.98, vcmi_v = 0.7788, idd_ua = 61.69, vst_v = 0.007444, kick_mv = 13.92, kick_100ns_mv = 0.6378, vcmi_p1_end_v = 0.7788 |
| ss_cold_rclow | bias_startup: met on the schematic: 2.3375 us (at most 10) at ss_cold_rclow | f1 = 1.351e-05, f2 = 9.949e-06, f3 = 1.137e-05, fv = 0.7727, fdd = -6.003e-05, fst = 0.0008184, vbase = 0.7727, v100 = 0.7731, vend = 0.7727, start_us = 2.337, ib_ota1_ua = 13.51, ib_sre1_ua = 9.949, ib_ota2_ua = 11.37, vcmi_v = 0.7727, idd_ua = 60.03, vst_v = 0.0008184, kick_mv = 15.19, kick_100ns_mv = 0.4912, vcmi_p1_end_v = 0.7727 |
| ff_hot_rchigh | bias_startup: met on the schematic: 2.2175 us (at most 10) at ff_hot_rchigh | f1 = 1.089e-05, f2 = 8.033e-06, f3 = 9.176e-06, fv = 0.7843, fdd = -5.227e-05, fst = 0.0154, vbase = 0.7843, v100 = 0.7854, vend = 0.7843, start_us = 2.217, ib_ota1_ua = 10.89, ib_sre1_ua = 8.033, ib_ota2_ua = 9.176, vcmi_v = 0.7843, idd_ua = 52.27, vst_v = 0.0154, kick_mv = 12.5, kick_100ns_mv = 1.073, vcmi_p1_end_v = 0.7843 |

## phases (logic)

| Corner | Rows | Figures |
|---|---|---|
| sf_cold | dead_time: met on the schematic: 5.071 ns (at least 2) at sf_cold<br>lag_p1: met on the schematic: 2.119 ns (at least 1) at sf_cold<br>lag_p2: met on the schematic: 2.118 ns (at least 1) at sf_cold<br>phase_edges: met on the schematic: 0.8375321 ns (at most 1) at sf_cold<br>reset_release: met on the schematic: 1 (at least 1) at sf_cold<br>quant_release: met on the schematic: 1 (at least 1) at sf_cold | off1 = 2.702e-06, off1b = 2.703e-06, on2 = 2.708e-06, on2b = 2.708e-06, off2 = 2.946e-06, off2b = 2.947e-06, offrn = 2.946e-06, offrnb = 2.947e-06, on1 = 2.952e-06, on1b = 2.952e-06, off2c = 3.435e-06, off2bc = 3.435e-06, offrp = 3.435e-06, offrpb = 3.435e-06, on1c = 3.44e-06, on1bc = 3.44e-06, fall1 = 2.7e-06, fall1b = 2.7e-06, fall2 = 2.944e-06, fall2b = 2.944e-06, fall2d = 2.946e-06, fall2db = 2.947e-06, rel1 = 1.721e-06, rel2 = 5.139e-06, first2_1 = 1.732e-06, first1_1 = 1.975e-06, first2_2 = 5.15e-06, first1_2 = 5.393e-06, p1_end_1 = 1.724e-06, rstq_rel_1 = 1.725e-06, p1_end_2 = 5.142e-06, rstq_rel_2 = 5.143e-06, assert_at = 3.76e-06, rst_at = 3.762e-06, dout5 = -9.155e-07, dout6 = 1.7, dead_p1_p2_ns = 5.278, dead_p2_p1_ns = 5.071, dead_ns = 5.071, lag_p1_ns = 2.119, lag_p2_ns = 2.118, edge_ns = 0.8375, skew_ns = 0.233, first_p2 = 1, quant_release = 1, rst_assert_ns = 1.287, hold_ok = 1, dout_ok = 1, idd_ua = 10.07 |
| fs_cold | dead_time: met on the schematic: 4.34 ns (at least 2) at fs_cold<br>lag_p1: met on the schematic: 2.044 ns (at least 1) at fs_cold<br>lag_p2: met on the schematic: 2.028 ns (at least 1) at fs_cold<br>phase_edges: met on the schematic: 0.6496452 ns (at most 1) at fs_cold<br>reset_release: met on the schematic: 1 (at least 1) at fs_cold<br>quant_release: met on the schematic: 1 (at least 1) at fs_cold | off1 = 2.702e-06, off1b = 2.702e-06, on2 = 2.707e-06, on2b = 2.707e-06, off2 = 2.946e-06, off2b = 2.946e-06, offrn = 2.946e-06, offrnb = 2.946e-06, on1 = 2.951e-06, on1b = 2.951e-06, off2c = 3.434e-06, off2bc = 3.434e-06, offrp = 3.434e-06, offrpb = 3.434e-06, on1c = 3.439e-06, on1bc = 3.439e-06, fall1 = 2.7e-06, fall1b = 2.7e-06, fall2 = 2.944e-06, fall2b = 2.944e-06, fall2d = 2.946e-06, fall2db = 2.946e-06, rel1 = 1.721e-06, rel2 = 5.139e-06, first2_1 = 1.731e-06, first1_1 = 1.974e-06, first2_2 = 5.149e-06, first1_2 = 5.392e-06, p1_end_1 = 1.724e-06, rstq_rel_1 = 1.724e-06, p1_end_2 = 5.142e-06, rstq_rel_2 = 5.143e-06, assert_at = 3.76e-06, rst_at = 3.761e-06, dout5 = -1.823e-06, dout6 = 1.7, dead_p1_p2_ns = 4.396, dead_p2_p1_ns = 4.34, dead_ns = 4.34, lag_p1_ns = 2.044, lag_p2_ns = 2.028, edge_ns = 0.6496, skew_ns = 0.105, first_p2 = 1, quant_release = 1, rst_assert_ns = 0.946, hold_ok = 1, dout_ok = 1, idd_ua = 10.16 |
| ff_hot_lv | dead_time: met on the schematic: 3.637 ns (at least 2) at ff_hot_lv<br>lag_p1: met on the schematic: 2.005 ns (at least 1) at ff_hot_lv<br>lag_p2: met on the schematic: 2.011 ns (at least 1) at ff_hot_lv<br>phase_edges: met on the schematic: 0.592483 ns (at most 1) at ff_hot_lv<br>reset_release: met on the schematic: 1 (at least 1) at ff_hot_lv<br>quant_release: met on the schematic: 1 (at least 1) at ff_hot_lv | off1 = 2.702e-06, off1b = 2.702e-06, on2 = 2.706e-06, on2b = 2.706e-06, off2 = 2.946e-06, off2b = 2.946e-06, offrn = 2.946e-06, offrnb = 2.946e-06, on1 = 2.95e-06, on1b = 2.95e-06, off2c = 3.434e-06, off2bc = 3.434e-06, offrp = 3.434e-06, offrpb = 3.434e-06, on1c = 3.438e-06, on1bc = 3.438e-06, fall1 = 2.7e-06, fall1b = 2.7e-06, fall2 = 2.944e-06, fall2b = 2.944e-06, fall2d = 2.946e-06, fall2db = 2.946e-06, rel1 = 1.72e-06, rel2 = 5.138e-06, first2_1 = 1.73e-06, first1_1 = 1.973e-06, first2_2 = 5.148e-06, first1_2 = 5.391e-06, p1_end_1 = 1.724e-06, rstq_rel_1 = 1.724e-06, p1_end_2 = 5.142e-06, rstq_rel_2 = 5.142e-06, assert_at = 3.76e-06, rst_at = 3.761e-06, dout5 = 1.209e-06, dout6 = 1.7, dead_p1_p2_ns = 3.99, dead_p2_p1_ns = 3.637, dead_ns = 3.637, lag_p1_ns = 2.005, lag_p2_ns = 2.011, edge_ns = 0.5925, skew_ns = 0.063, first_p2 = 1, quant_release = 1, rst_assert_ns = 0.849, hold_ok = 1, dout_ok = 1, idd_ua = 10.94 |
| ss_cold_rclow | dead_time: met on the schematic: 5.75 ns (at least 2) at ss_cold_rclow<br>lag_p1: met on the schematic: 2.713 ns (at least 1) at ss_cold_rclow<br>lag_p2: met on the schematic: 2.693 ns (at least 1) at ss_cold_rclow<br>phase_edges: met on the schematic: 0.8103894 ns (at most 1) at ss_cold_rclow<br>reset_release: met on the schematic: 1 (at least 1) at ss_cold_rclow<br>quant_release: met on the schematic: 1 (at least 1) at ss_cold_rclow | off1 = 2.704e-06, off1b = 2.704e-06, on2 = 2.71e-06, on2b = 2.71e-06, off2 = 2.947e-06, off2b = 2.947e-06, offrn = 2.948e-06, offrnb = 2.948e-06, on1 = 2.954e-06, on1b = 2.953e-06, off2c = 3.436e-06, off2bc = 3.436e-06, offrp = 3.436e-06, offrpb = 3.436e-06, on1c = 3.442e-06, on1bc = 3.442e-06, fall1 = 2.701e-06, fall1b = 2.701e-06, fall2 = 2.945e-06, fall2b = 2.945e-06, fall2d = 2.947e-06, fall2db = 2.947e-06, rel1 = 1.721e-06, rel2 = 5.139e-06, first2_1 = 1.734e-06, first1_1 = 1.977e-06, first2_2 = 5.152e-06, first1_2 = 5.395e-06, p1_end_1 = 1.725e-06, rstq_rel_1 = 1.726e-06, p1_end_2 = 5.143e-06, rstq_rel_2 = 5.144e-06, assert_at = 3.76e-06, rst_at = 3.762e-06, dout5 = -4.122e-06, dout6 = 1.7, dead_p1_p2_ns = 6.021, dead_p2_p1_ns = 5.75, dead_ns = 5.75, lag_p1_ns = 2.713, lag_p2_ns = 2.693, edge_ns = 0.8104, skew_ns = 0.142, first_p2 = 1, quant_release = 1, rst_assert_ns = 1.317, hold_ok = 1, dout_ok = 1, idd_ua = 10.06 |
| ff_hot_rchigh | dead_time: met on the schematic: 3.159 ns (at least 2) at ff_hot_rchigh<br>lag_p1: met on the schematic: 1.62 ns (at least 1) at ff_hot_rchigh<br>lag_p2: met on the schematic: 1.634 ns (at least 1) at ff_hot_rchigh<br>phase_edges: met on the schematic: 0.5240791 ns (at most 1) at ff_hot_rchigh<br>reset_release: met on the schematic: 1 (at least 1) at ff_hot_rchigh<br>quant_release: met on the schematic: 1 (at least 1) at ff_hot_rchigh | off1 = 2.701e-06, off1b = 2.701e-06, on2 = 2.704e-06, on2b = 2.704e-06, off2 = 2.945e-06, off2b = 2.945e-06, offrn = 2.945e-06, offrnb = 2.945e-06, on1 = 2.948e-06, on1b = 2.948e-06, off2c = 3.433e-06, off2bc = 3.433e-06, offrp = 3.433e-06, offrpb = 3.433e-06, on1c = 3.436e-06, on1bc = 3.436e-06, fall1 = 2.699e-06, fall1b = 2.699e-06, fall2 = 2.943e-06, fall2b = 2.943e-06, fall2d = 2.945e-06, fall2db = 2.945e-06, rel1 = 1.72e-06, rel2 = 5.138e-06, first2_1 = 1.728e-06, first1_1 = 1.972e-06, first2_2 = 5.146e-06, first1_2 = 5.39e-06, p1_end_1 = 1.723e-06, rstq_rel_1 = 1.723e-06, p1_end_2 = 5.141e-06, rstq_rel_2 = 5.141e-06, assert_at = 3.76e-06, rst_at = 3.761e-06, dout5 = 1.282e-06, dout6 = 1.9, dead_p1_p2_ns = 3.334, dead_p2_p1_ns = 3.159, dead_ns = 3.159, lag_p1_ns = 1.62, lag_p2_ns = 1.634, edge_ns = 0.5241, skew_ns = 0.053, first_p2 = 1, quant_release = 1, rst_assert_ns = 0.738, hold_ok = 1, dout_ok = 1, idd_ua = 12.49 |
