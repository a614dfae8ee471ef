# Crossing runs

Each block's shortest testbench, run once at the crossings of the specification's supply,
temperature and process ranges, with the netlists of the sign-off configuration (both
integrators' leaves extracted from their layouts, the quantizer, bias and logic schematic) and
its rows that hold at every corner. Misses are kept. Made by `python3 benches/crossings.py`.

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
| sf_cold | settling_input_cm: met on the schematic: 98.1533 ns (at most 150) at sf_cold incm=0.1; 2 values from 88.092 to 98.153<br>settling: met on the schematic: 86.0868 ns (at most 150) at sf_cold<br>sre_static: met on the schematic: 5.906909 % (at most 10) at sf_cold | step_v = 0.7998, settle_ns = 86.09, ota_idle_ua = 174.8, sre_idle_ua = 10.33, sre_static_pct = 5.907, sre_residual_na = 0.01652, vod_before = -0.4001, vod_after = 0.3998<br>incm_-0.1: step_v = 0.7999, settle_ns = 88.09, ota_idle_ua = 174.9, sre_idle_ua = 9.097, sre_static_pct = 5.2, sre_residual_na = 0.02917, vod_before = -0.3999, vod_after = 0.4001<br>incm_0.1: step_v = 0.7997, settle_ns = 98.15, ota_idle_ua = 174.7, sre_idle_ua = 10.37, sre_static_pct = 5.936, sre_residual_na = 0.02491, vod_before = -0.4003, vod_after = 0.3994 |
| fs_cold | settling_input_cm: met on the schematic: 70.6997 ns (at most 150) at fs_cold incm=0.1; 2 values from 52.717 to 70.7<br>settling: met on the schematic: 53.0746 ns (at most 150) at fs_cold<br>sre_static: met on the schematic: 5.993311 % (at most 10) at fs_cold | step_v = 0.7999, settle_ns = 53.07, ota_idle_ua = 191.4, sre_idle_ua = 11.47, sre_static_pct = 5.993, sre_residual_na = 0.03496, vod_before = -0.4004, vod_after = 0.3997<br>incm_-0.1: step_v = 0.8, settle_ns = 52.72, ota_idle_ua = 191.6, sre_idle_ua = 11.99, sre_static_pct = 6.257, sre_residual_na = 0.0158, vod_before = -0.4002, vod_after = 0.4<br>incm_0.1: step_v = 0.7997, settle_ns = 70.7, ota_idle_ua = 190.9, sre_idle_ua = 10.12, sre_static_pct = 5.299, sre_residual_na = 0.03291, vod_before = -0.4007, vod_after = 0.3993 |
| ff_hot_lv | settling_input_cm: met on the schematic: 63.6025 ns (at most 150) at ff_hot_lv incm=0.1; 2 values from 60.986 to 63.602<br>settling: met on the schematic: 61.6178 ns (at most 150) at ff_hot_lv<br>sre_static: met on the schematic: 6.346595 % (at most 10) at ff_hot_lv | step_v = 0.7966, settle_ns = 61.62, ota_idle_ua = 249.7, sre_idle_ua = 15.85, sre_static_pct = 6.347, sre_residual_na = 3.051, vod_before = -0.3996, vod_after = 0.3971<br>incm_-0.1: step_v = 0.7982, settle_ns = 60.99, ota_idle_ua = 249.8, sre_idle_ua = 16.06, sre_static_pct = 6.428, sre_residual_na = 2.738, vod_before = -0.3992, vod_after = 0.399<br>incm_0.1: step_v = 0.7929, settle_ns = 63.6, ota_idle_ua = 249.6, sre_idle_ua = 15.17, sre_static_pct = 6.078, sre_residual_na = 3.569, vod_before = -0.4003, vod_after = 0.3928 |
| ss_cold_rclow | settling_input_cm: met on the schematic: 64.3541 ns (at most 150) at ss_cold_rclow incm=0.1; 2 values from 59.201 to 64.354<br>settling: met on the schematic: 51.2753 ns (at most 150) at ss_cold_rclow<br>sre_static: met on the schematic: 5.507559 % (at most 10) at ss_cold_rclow | step_v = 0.7998, settle_ns = 51.28, ota_idle_ua = 249.9, sre_idle_ua = 13.76, sre_static_pct = 5.508, sre_residual_na = 0.01445, vod_before = -0.4002, vod_after = 0.3997<br>incm_-0.1: step_v = 0.7999, settle_ns = 59.2, ota_idle_ua = 250.2, sre_idle_ua = 13.46, sre_static_pct = 5.38, sre_residual_na = 0.03766, vod_before = -0.3999, vod_after = 0.4001<br>incm_0.1: step_v = 0.7997, settle_ns = 64.35, ota_idle_ua = 249.4, sre_idle_ua = 12.47, sre_static_pct = 4.999, sre_residual_na = 0.04413, vod_before = -0.4004, vod_after = 0.3994 |
| ff_hot_rchigh | settling_input_cm: met on the schematic: 73.7813 ns (at most 150) at ff_hot_rchigh incm=0.1; 2 values from 69.703 to 73.781<br>settling: met on the schematic: 71.2524 ns (at most 150) at ff_hot_rchigh<br>sre_static: met on the schematic: 6.451732 % (at most 10) at ff_hot_rchigh | step_v = 0.7999, settle_ns = 71.25, ota_idle_ua = 210.6, sre_idle_ua = 13.59, sre_static_pct = 6.452, sre_residual_na = 3.199, vod_before = -0.4004, vod_after = 0.3996<br>incm_-0.1: step_v = 0.8001, settle_ns = 69.7, ota_idle_ua = 210.7, sre_idle_ua = 13.73, sre_static_pct = 6.515, sre_residual_na = 2.979, vod_before = -0.4002, vod_after = 0.4<br>incm_0.1: step_v = 0.7995, settle_ns = 73.78, ota_idle_ua = 210.6, sre_idle_ua = 13.22, sre_static_pct = 6.278, sre_residual_na = 3.562, vod_before = -0.4007, vod_after = 0.399 |

## loop1 (int1 (sc1, ota1, sre1, cmfb1))

| Corner | Rows | Figures |
|---|---|---|
| sf_cold | pm_int1_dm: met on the schematic: 74.19 deg (at least 60) at sf_cold<br>pm_int1_cm: met on the schematic: 89.056 deg (at least 50) at sf_cold | pm_dm_p1_deg = 74.19, pm_dm_p1_unity_mhz = 52.87, pm_dm_p2_deg = 88.24, pm_dm_p2_unity_mhz = 28.86, pm_dm_rst_peak_db = -24.1, pm_dm_deg = 74.19, pm_cm_p1_deg = 92.59, pm_cm_p1_unity_mhz = 7.536, pm_cm_p2_deg = 89.06, pm_cm_p2_unity_mhz = 7.47, pm_cm_rst_peak_db = -25.89, pm_cm_deg = 89.06 |
| fs_cold | pm_int1_dm: met on the schematic: 73.212 deg (at least 60) at fs_cold<br>pm_int1_cm: met on the schematic: 88.179 deg (at least 50) at fs_cold | pm_dm_p1_deg = 73.21, pm_dm_p1_unity_mhz = 59.99, pm_dm_p2_deg = 89.55, pm_dm_p2_unity_mhz = 33.28, pm_dm_rst_peak_db = -13.49, pm_dm_deg = 73.21, pm_cm_p1_deg = 93.76, pm_cm_p1_unity_mhz = 8.956, pm_cm_p2_deg = 88.18, pm_cm_p2_unity_mhz = 8.252, pm_cm_rst_peak_db = -17.25, pm_cm_deg = 88.18 |
| ff_hot_lv | pm_int1_dm: met on the schematic: 75.101 deg (at least 60) at ff_hot_lv<br>pm_int1_cm: met on the schematic: 89.868 deg (at least 50) at ff_hot_lv | pm_dm_p1_deg = 75.1, pm_dm_p1_unity_mhz = 49.49, pm_dm_p2_deg = 88.6, pm_dm_p2_unity_mhz = 26.79, pm_dm_rst_peak_db = -28.39, pm_dm_deg = 75.1, pm_cm_p1_deg = 93.11, pm_cm_p1_unity_mhz = 7.474, pm_cm_p2_deg = 89.87, pm_cm_p2_unity_mhz = 7.202, pm_cm_rst_peak_db = -36.25, pm_cm_deg = 89.87 |
| ss_cold_rclow | pm_int1_dm: met on the schematic: 71.256 deg (at least 60) at ss_cold_rclow<br>pm_int1_cm: met on the schematic: 86.133 deg (at least 50) at ss_cold_rclow | pm_dm_p1_deg = 71.26, pm_dm_p1_unity_mhz = 79.83, pm_dm_p2_deg = 90.97, pm_dm_p2_unity_mhz = 48.05, pm_dm_rst_peak_db = -12.3, pm_dm_deg = 71.26, pm_cm_p1_deg = 94.71, pm_cm_p1_unity_mhz = 10.97, pm_cm_p2_deg = 86.13, pm_cm_p2_unity_mhz = 10.03, pm_cm_rst_peak_db = -15.82, pm_cm_deg = 86.13 |
| ff_hot_rchigh | pm_int1_dm: met on the schematic: 75.813 deg (at least 60) at ff_hot_rchigh<br>pm_int1_cm: met on the schematic: 89.865 deg (at least 50) at ff_hot_rchigh | pm_dm_p1_deg = 75.81, pm_dm_p1_unity_mhz = 40.51, pm_dm_p2_deg = 87.5, pm_dm_p2_unity_mhz = 21.22, pm_dm_rst_peak_db = -38.32, pm_dm_deg = 75.81, pm_cm_p1_deg = 92.56, pm_cm_p1_unity_mhz = 6.642, pm_cm_p2_deg = 89.86, pm_cm_p2_unity_mhz = 6.255, pm_cm_rst_peak_db = -43.09, pm_cm_deg = 89.86 |

## gain (ota1)

| Corner | Rows | Figures |
|---|---|---|
| sf_cold | ota1_gain: met on the schematic: 68.6394 dB (at least 66) at sf_cold | gain_db = 68.64 |
| fs_cold | ota1_gain: met on the schematic: 70.3005 dB (at least 66) at fs_cold | gain_db = 70.3 |
| ff_hot_lv | ota1_gain: missed on the schematic: 57.528 dB (at least 66) at ff_hot_lv | gain_db = 57.53 |
| ss_cold_rclow | ota1_gain: met on the schematic: 69.5423 dB (at least 66) at ss_cold_rclow | gain_db = 69.54 |
| ff_hot_rchigh | ota1_gain: met on the schematic: 67.7753 dB (at least 66) at ff_hot_rchigh | gain_db = 67.78 |

## loop2 (int2 (sc2, ota2, cmfb2))

| Corner | Rows | Figures |
|---|---|---|
| sf_cold | pm_int2_cm: met on the schematic: 86.644 deg (at least 50) at sf_cold<br>pm_int2_dm: met on the schematic: 77.67 deg (at least 60) at sf_cold | pm_dm_p1_deg = 77.67, pm_dm_p1_unity_mhz = 43.68, pm_dm_p2_deg = 90.54, pm_dm_p2_unity_mhz = 17.78, pm_dm_reset_peak_db = -32.51, pm_dm_deg = 77.67, pm_cm_p1_deg = 86.64, pm_cm_p1_unity_mhz = 20.6, pm_cm_p2_deg = 89.27, pm_cm_p2_unity_mhz = 13.74, pm_cm_reset_peak_db = -25.36, pm_cm_deg = 86.64 |
| fs_cold | pm_int2_cm: met on the schematic: 85.591 deg (at least 50) at fs_cold<br>pm_int2_dm: met on the schematic: 79.896 deg (at least 60) at fs_cold | pm_dm_p1_deg = 79.9, pm_dm_p1_unity_mhz = 42.35, pm_dm_p2_deg = 94.47, pm_dm_p2_unity_mhz = 17.28, pm_dm_reset_peak_db = -21.84, pm_dm_deg = 79.9, pm_cm_p1_deg = 85.59, pm_cm_p1_unity_mhz = 26.53, pm_cm_p2_deg = 90.42, pm_cm_p2_unity_mhz = 16.73, pm_cm_reset_peak_db = -15.57, pm_cm_deg = 85.59 |
| ff_hot_lv | pm_int2_cm: met on the schematic: 86.863 deg (at least 50) at ff_hot_lv<br>pm_int2_dm: met on the schematic: 76.934 deg (at least 60) at ff_hot_lv | pm_dm_p1_deg = 76.93, pm_dm_p1_unity_mhz = 46.49, pm_dm_p2_deg = 89.77, pm_dm_p2_unity_mhz = 18.64, pm_dm_reset_peak_db = -38.92, pm_dm_deg = 76.93, pm_cm_p1_deg = 86.86, pm_cm_p1_unity_mhz = 21.57, pm_cm_p2_deg = 89.21, pm_cm_p2_unity_mhz = 13.54, pm_cm_reset_peak_db = -36.18, pm_cm_deg = 86.86 |
| ss_cold_rclow | pm_int2_cm: met on the schematic: 84.98 deg (at least 50) at ss_cold_rclow<br>pm_int2_dm: met on the schematic: 79.087 deg (at least 60) at ss_cold_rclow | pm_dm_p1_deg = 79.09, pm_dm_p1_unity_mhz = 53.37, pm_dm_p2_deg = 99.81, pm_dm_p2_unity_mhz = 24.68, pm_dm_reset_peak_db = -20.43, pm_dm_deg = 79.09, pm_cm_p1_deg = 84.98, pm_cm_p1_unity_mhz = 35.18, pm_cm_p2_deg = 92.75, pm_cm_p2_unity_mhz = 23.78, pm_cm_reset_peak_db = -12.88, pm_cm_deg = 84.98 |
| ff_hot_rchigh | pm_int2_cm: met on the schematic: 86.972 deg (at least 50) at ff_hot_rchigh<br>pm_int2_dm: met on the schematic: 77.629 deg (at least 60) at ff_hot_rchigh | pm_dm_p1_deg = 77.63, pm_dm_p1_unity_mhz = 39.88, pm_dm_p2_deg = 88.6, pm_dm_p2_unity_mhz = 15.23, pm_dm_reset_peak_db = -50.71, pm_dm_deg = 77.63, pm_cm_p1_deg = 86.97, pm_cm_p1_unity_mhz = 18.87, pm_cm_p2_deg = 88.92, pm_cm_p2_unity_mhz = 11.4, pm_cm_reset_peak_db = -43.73, pm_cm_deg = 86.97 |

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
| sf_cold | bias_startup: met on the schematic: 1.9125 us (at most 10) at sf_cold | f1 = 8.006e-06, f2 = 8.006e-06, f3 = 8.006e-06, fv = 0.7718, fdd = -4.168e-05, fst = 0.001364, vbase = 0.7718, v100 = 0.7736, vend = 0.7718, start_us = 1.913, ib_ota1_ua = 8.006, ib_sre1_ua = 8.006, ib_ota2_ua = 8.006, vcmi_v = 0.7718, idd_ua = 41.68, vst_v = 0.001364, kick_mv = 16.8, kick_100ns_mv = 1.812, vcmi_p1_end_v = 0.7718 |
| fs_cold | bias_startup: met on the schematic: 2.0375 us (at most 10) at fs_cold | f1 = 8.709e-06, f2 = 8.709e-06, f3 = 8.709e-06, fv = 0.7767, fdd = -4.707e-05, fst = 0.004193, vbase = 0.7767, v100 = 0.7775, vend = 0.7767, start_us = 2.038, ib_ota1_ua = 8.709, ib_sre1_ua = 8.709, ib_ota2_ua = 8.709, vcmi_v = 0.7767, idd_ua = 47.07, vst_v = 0.004193, kick_mv = 14.34, kick_100ns_mv = 0.8395, vcmi_p1_end_v = 0.7767 |
| ff_hot_lv | bias_startup: met on the schematic: 2.1375 us (at most 10) at ff_hot_lv | f1 = 1.098e-05, f2 = 1.098e-05, f3 = 1.098e-05, fv = 0.7786, fdd = -6.098e-05, fst = 0.007569, vbase = 0.7786, v100 = 0.7792, vend = 0.7786, start_us = 2.138, ib_ota1_ua = 10.98, ib_sre1_ua = 10.98, ib_ota2_ua = 10.98, vcmi_v = 0.7786, idd_ua = 60.98, vst_v = 0.007569, kick_mv = 13.98, kick_100ns_mv = 0.6405, vcmi_p1_end_v = 0.7786 |
| ss_cold_rclow | bias_startup: met on the schematic: 1.8075 us (at most 10) at ss_cold_rclow | f1 = 1.137e-05, f2 = 1.137e-05, f3 = 1.137e-05, fv = 0.7725, fdd = -5.932e-05, fst = 0.0008248, vbase = 0.7725, v100 = 0.773, vend = 0.7725, start_us = 1.808, ib_ota1_ua = 11.37, ib_sre1_ua = 11.37, ib_ota2_ua = 11.37, vcmi_v = 0.7725, idd_ua = 59.32, vst_v = 0.0008248, kick_mv = 15.24, kick_100ns_mv = 0.4926, vcmi_p1_end_v = 0.7725 |
| ff_hot_rchigh | bias_startup: met on the schematic: 2.2075 us (at most 10) at ff_hot_rchigh | f1 = 9.177e-06, f2 = 9.177e-06, f3 = 9.177e-06, fv = 0.7842, fdd = -5.168e-05, fst = 0.01574, vbase = 0.7842, v100 = 0.7852, vend = 0.7842, start_us = 2.208, ib_ota1_ua = 9.177, ib_sre1_ua = 9.177, ib_ota2_ua = 9.177, vcmi_v = 0.7842, idd_ua = 51.68, vst_v = 0.01574, kick_mv = 12.56, kick_100ns_mv = 1.078, vcmi_p1_end_v = 0.7842 |

## phases (logic)

| Corner | Rows | Figures |
|---|---|---|
| sf_cold | dead_time: met on the schematic: 5.158 ns (at least 2) at sf_cold<br>lag_p1: met on the schematic: 2.855 ns (at least 1) at sf_cold<br>lag_p2: met on the schematic: 2.933 ns (at least 1) at sf_cold<br>phase_edges: met on the schematic: 0.8352136 ns (at most 1) at sf_cold<br>reset_release: met on the schematic: 1 (at least 1) at sf_cold<br>quant_release: met on the schematic: 1 (at least 1) at sf_cold | off1 = 2.705e-06, off1b = 2.705e-06, on2 = 2.71e-06, on2b = 2.71e-06, off2 = 2.948e-06, off2b = 2.949e-06, offrn = 2.949e-06, offrnb = 2.949e-06, on1 = 2.954e-06, on1b = 2.954e-06, off2c = 3.437e-06, off2bc = 3.437e-06, offrp = 3.437e-06, offrpb = 3.437e-06, on1c = 3.442e-06, on1bc = 3.442e-06, fall1 = 2.702e-06, fall1b = 2.702e-06, fall2 = 2.945e-06, fall2b = 2.945e-06, fall2d = 2.948e-06, fall2db = 2.949e-06, rel1 = 1.721e-06, rel2 = 5.139e-06, first2_1 = 1.734e-06, first1_1 = 1.978e-06, first2_2 = 5.152e-06, first1_2 = 5.395e-06, p1_end_1 = 1.726e-06, rstq_rel_1 = 1.726e-06, p1_end_2 = 5.143e-06, rstq_rel_2 = 5.144e-06, assert_at = 3.76e-06, rst_at = 3.761e-06, dout5 = -3.684e-06, dout6 = 1.7, dead_p1_p2_ns = 5.347, dead_p2_p1_ns = 5.158, dead_ns = 5.158, lag_p1_ns = 2.855, lag_p2_ns = 2.933, edge_ns = 0.8352, skew_ns = 0.251, first_p2 = 1, quant_release = 1, rst_assert_ns = 1.043, hold_ok = 1, dout_ok = 1, idd_ua = 9.48 |
| fs_cold | dead_time: met on the schematic: 4.157 ns (at least 2) at fs_cold<br>lag_p1: met on the schematic: 2.241 ns (at least 1) at fs_cold<br>lag_p2: met on the schematic: 2.321 ns (at least 1) at fs_cold<br>phase_edges: met on the schematic: 0.6442376 ns (at most 1) at fs_cold<br>reset_release: met on the schematic: 1 (at least 1) at fs_cold<br>quant_release: met on the schematic: 1 (at least 1) at fs_cold | off1 = 2.703e-06, off1b = 2.703e-06, on2 = 2.707e-06, on2b = 2.707e-06, off2 = 2.947e-06, off2b = 2.947e-06, offrn = 2.947e-06, offrnb = 2.947e-06, on1 = 2.951e-06, on1b = 2.951e-06, off2c = 3.435e-06, off2bc = 3.435e-06, offrp = 3.435e-06, offrpb = 3.435e-06, on1c = 3.44e-06, on1bc = 3.44e-06, fall1 = 2.7e-06, fall1b = 2.7e-06, fall2 = 2.945e-06, fall2b = 2.945e-06, fall2d = 2.947e-06, fall2db = 2.947e-06, rel1 = 1.721e-06, rel2 = 5.138e-06, first2_1 = 1.731e-06, first1_1 = 1.975e-06, first2_2 = 5.149e-06, first1_2 = 5.393e-06, p1_end_1 = 1.724e-06, rstq_rel_1 = 1.725e-06, p1_end_2 = 5.142e-06, rstq_rel_2 = 5.143e-06, assert_at = 3.76e-06, rst_at = 3.761e-06, dout5 = -2.056e-06, dout6 = 1.7, dead_p1_p2_ns = 4.334, dead_p2_p1_ns = 4.157, dead_ns = 4.157, lag_p1_ns = 2.241, lag_p2_ns = 2.321, edge_ns = 0.6442, skew_ns = 0.089, first_p2 = 1, quant_release = 1, rst_assert_ns = 0.73, hold_ok = 1, dout_ok = 1, idd_ua = 9.565 |
| ff_hot_lv | dead_time: met on the schematic: 3.724 ns (at least 2) at ff_hot_lv<br>lag_p1: met on the schematic: 2.226 ns (at least 1) at ff_hot_lv<br>lag_p2: met on the schematic: 2.396 ns (at least 1) at ff_hot_lv<br>phase_edges: met on the schematic: 0.597033 ns (at most 1) at ff_hot_lv<br>reset_release: met on the schematic: 1 (at least 1) at ff_hot_lv<br>quant_release: met on the schematic: 1 (at least 1) at ff_hot_lv | off1 = 2.702e-06, off1b = 2.702e-06, on2 = 2.706e-06, on2b = 2.706e-06, off2 = 2.947e-06, off2b = 2.947e-06, offrn = 2.947e-06, offrnb = 2.947e-06, on1 = 2.95e-06, on1b = 2.95e-06, off2c = 3.435e-06, off2bc = 3.435e-06, offrp = 3.435e-06, offrpb = 3.435e-06, on1c = 3.439e-06, on1bc = 3.439e-06, fall1 = 2.7e-06, fall1b = 2.7e-06, fall2 = 2.944e-06, fall2b = 2.944e-06, fall2d = 2.947e-06, fall2db = 2.947e-06, rel1 = 1.72e-06, rel2 = 5.138e-06, first2_1 = 1.73e-06, first1_1 = 1.974e-06, first2_2 = 5.148e-06, first1_2 = 5.392e-06, p1_end_1 = 1.724e-06, rstq_rel_1 = 1.724e-06, p1_end_2 = 5.142e-06, rstq_rel_2 = 5.142e-06, assert_at = 3.76e-06, rst_at = 3.761e-06, dout5 = 1.185e-06, dout6 = 1.7, dead_p1_p2_ns = 3.787, dead_p2_p1_ns = 3.724, dead_ns = 3.724, lag_p1_ns = 2.226, lag_p2_ns = 2.396, edge_ns = 0.597, skew_ns = 0.04, first_p2 = 1, quant_release = 1, rst_assert_ns = 0.641, hold_ok = 1, dout_ok = 1, idd_ua = 10.11 |
| ss_cold_rclow | dead_time: met on the schematic: 3.46 ns (at least 2) at ss_cold_rclow<br>lag_p1: met on the schematic: 2.137 ns (at least 1) at ss_cold_rclow<br>lag_p2: met on the schematic: 2.243 ns (at least 1) at ss_cold_rclow<br>phase_edges: met on the schematic: 0.8156688 ns (at most 1) at ss_cold_rclow<br>reset_release: met on the schematic: 1 (at least 1) at ss_cold_rclow<br>quant_release: met on the schematic: 1 (at least 1) at ss_cold_rclow | off1 = 2.702e-06, off1b = 2.702e-06, on2 = 2.706e-06, on2b = 2.706e-06, off2 = 2.946e-06, off2b = 2.946e-06, offrn = 2.946e-06, offrnb = 2.946e-06, on1 = 2.95e-06, on1b = 2.95e-06, off2c = 3.434e-06, off2bc = 3.434e-06, offrp = 3.435e-06, offrpb = 3.435e-06, on1c = 3.438e-06, on1bc = 3.438e-06, fall1 = 2.7e-06, fall1b = 2.7e-06, fall2 = 2.944e-06, fall2b = 2.944e-06, fall2d = 2.946e-06, fall2db = 2.946e-06, rel1 = 1.721e-06, rel2 = 5.139e-06, first2_1 = 1.731e-06, first1_1 = 1.973e-06, first2_2 = 5.148e-06, first1_2 = 5.391e-06, p1_end_1 = 1.724e-06, rstq_rel_1 = 1.725e-06, p1_end_2 = 5.142e-06, rstq_rel_2 = 5.143e-06, assert_at = 3.76e-06, rst_at = 3.761e-06, dout5 = -5.922e-06, dout6 = 1.7, dead_p1_p2_ns = 3.797, dead_p2_p1_ns = 3.46, dead_ns = 3.46, lag_p1_ns = 2.137, lag_p2_ns = 2.243, edge_ns = 0.8157, skew_ns = 0.137, first_p2 = 1, quant_release = 1, rst_assert_ns = 1.033, hold_ok = 1, dout_ok = 1, idd_ua = 10.7 |
| ff_hot_rchigh | dead_time: met on the schematic: 2.986 ns (at least 2) at ff_hot_rchigh<br>lag_p1: met on the schematic: 1.879 ns (at least 1) at ff_hot_rchigh<br>lag_p2: met on the schematic: 1.889 ns (at least 1) at ff_hot_rchigh<br>phase_edges: met on the schematic: 0.5454969 ns (at most 1) at ff_hot_rchigh<br>reset_release: met on the schematic: 1 (at least 1) at ff_hot_rchigh<br>quant_release: met on the schematic: 1 (at least 1) at ff_hot_rchigh | off1 = 2.701e-06, off1b = 2.701e-06, on2 = 2.704e-06, on2b = 2.704e-06, off2 = 2.945e-06, off2b = 2.945e-06, offrn = 2.946e-06, offrnb = 2.946e-06, on1 = 2.949e-06, on1b = 2.949e-06, off2c = 3.434e-06, off2bc = 3.434e-06, offrp = 3.434e-06, offrpb = 3.434e-06, on1c = 3.437e-06, on1bc = 3.437e-06, fall1 = 2.699e-06, fall1b = 2.699e-06, fall2 = 2.944e-06, fall2b = 2.944e-06, fall2d = 2.945e-06, fall2db = 2.945e-06, rel1 = 1.72e-06, rel2 = 5.138e-06, first2_1 = 1.728e-06, first1_1 = 1.972e-06, first2_2 = 5.146e-06, first1_2 = 5.39e-06, p1_end_1 = 1.723e-06, rstq_rel_1 = 1.723e-06, p1_end_2 = 5.141e-06, rstq_rel_2 = 5.141e-06, assert_at = 3.76e-06, rst_at = 3.761e-06, dout5 = 1.288e-06, dout6 = 1.9, dead_p1_p2_ns = 3.095, dead_p2_p1_ns = 2.986, dead_ns = 2.986, lag_p1_ns = 1.879, lag_p2_ns = 1.889, edge_ns = 0.5455, skew_ns = 0.054, first_p2 = 1, quant_release = 1, rst_assert_ns = 0.589, hold_ok = 1, dout_ok = 1, idd_ua = 11.59 |
