Crossing corners
================

The three sign-off corners tie slow MOS to cold, low vdda and worst-case passives, and fast MOS to hot, high vdda and best-case passives. The crossing corners below combine the ranges of the specification in the ways those three leave out. The corners count as closed only after the start-up, headroom, loop, buffer and system benches have run once at every crossing. These runs are made outside CI, on the extracted netlist of the drawn core and the schematic netlists of the other six cells. This page is written by crossings/report.py, which ``make crossings`` runs.

Corners
-------

The MOS column gives the NMOS letter first. The passives column gives the section used for the resistors, MIM capacitors and HBT alike.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - passives
     - vdda (V)
     - temperature (C)
     - vdd_logic (V)
   * - ss_cold_high
     - ss
     - wcs
     - 3.6
     - -40
     - 1.08
   * - ff_hot_low
     - ff
     - bcs
     - 2.7
     - 125
     - 1.32
   * - ss_cold_bcs
     - ss
     - bcs
     - 2.7
     - -40
     - 1.08
   * - ff_hot_wcs
     - ff
     - wcs
     - 2.7
     - 125
     - 1.32
   * - sf_cold
     - sf
     - typ
     - 2.7
     - -40
     - 1.08
   * - fs_cold
     - fs
     - typ
     - 2.7
     - -40
     - 1.08
   * - sf_hot
     - sf
     - typ
     - 3.6
     - 125
     - 1.32
   * - fs_hot
     - fs
     - typ
     - 3.6
     - 125
     - 1.32

Limits
------

The rows below are judged at every crossing. Other printed figures are listed and not judged, because their rows hold at the sign-off corners alone. Note that the specification names the saturation margin at 2.7 V, slow MOS and -40 C, and among the crossings only ss_cold_bcs is at that condition. The row is judged at every crossing all the same.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - startup
     - ``startup.error_pct``
     - at most 1 %
   * - npn_vce
     - ``startup.vce_max_v``
     - at most 1.5 V
   * - saturation_margin
     - ``headroom.margin_mv``
     - at least 100 mV
   * - phase_margin
     - ``loop.pm_deg``
     - at least 45 deg
   * - ictat_phase_margin
     - ``loop.ictat_pm_deg``
     - at least 45 deg
   * - function_corners
     - ``system.vbg_v``
     - 0.97 to 1.03 V
   * - clear_ok
     - ``system.clear_ok``
     - at least 1
   * - vref_startup
     - ``startup.vref_error_pct``
     - at most 1 %
   * - buffer_phase_margin
     - ``buffer.pm_deg``
     - at least 45 deg
   * - function_vref_corners
     - ``system.vref_v``
     - 0.582 to 0.618 V
   * - vref_overshoot
     - ``startup.vref_overshoot_pct``
     - at most 0.5 %
   * - vref_code_load
     - ``system.vref_code_error_pct``
     - at most 1 %
   * - buffer_first_stage
     - ``buffer.first_stage_db``
     - at least 47 dB
   * - buffer_load_regulation
     - ``buffer.load_regulation_mv``
     - at most 0.5 mV

Results
-------

The figures come from the extracted core and the schematics of the other cells. They were printed by ``signoff sim crossings/hemcurve.toml startup headroom loop buffer system --corner ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs,sf_cold,fs_cold,sf_hot,fs_hot -j 3 --out build/crossings``, which ``make crossings`` runs from the root of the repository. The start-up bench runs four loads on vref (0 and 10 uA with 10 and 50 pF) and the headroom bench two (0 and 10 uA), and each prints the worst of its loads, which is the figure judged. The system deck runs once at its own load (10 uA and 50 pF) and once at each of the four loads of the vref_code_load row, which is judged at the worst of the four. A run that failed is listed with the message of signoff, and its rows count as missed.

.. list-table::
   :header-rows: 1
   :widths: 14 9 45 16 16

   * - corner
     - bench
     - figures
     - met
     - missed
   * - ss_cold_high
     - startup
     - vce_q1_peak_v = 0.7876, vce_q2_peak_v = 0.7349, vce_dummies_peak_v = 0.1523, vce_q13_peak_v = 1.1298, vce_q14_peak_v = 0.7634, vce_a1_peak_v = 0.7616, vce_b1_peak_v = 1.0558, vce_a2_peak_v = 0.7903, vce_b2_peak_v = 1.0136, vce_a3_peak_v = 0.7903, vce_b3_peak_v = 0.7775, vce_q3_peak_v = 0.7688, vbg_final = 1.0039, error_pct = 0.02689, vbg_ramp_end_v = 1.248, pbias_ramp_end_mv = -7.902, vref_final = 0.60237, vref_error_pct = 0.01727, vref_overshoot_pct = 3e-05, vce_max_v = 1.1298, idd_ua = 9.7051
     - startup, npn_vce, vref_startup, vref_overshoot
     -  
   * - ss_cold_high
     - headroom
     - margin_mv = 139.1, vce_q2_v = 0.72322, vbg_settled_v = 1.0039
     - saturation_margin
     -  
   * - ss_cold_high
     - loop
     - walk_c = 0, vbg_op_v = 1.0039, pm_deg = 81.35, unity_khz = 2544.8, loop_dc_db = 101.04, ictat_pm_deg = 84.92, ictat_unity_khz = 1594, ictat_loop_dc_db = 121.04
     - phase_margin, ictat_phase_margin
     -  
   * - ss_cold_high
     - buffer
     - vbg_op_v = 1.0039, vref_op_v = 0.60236, pm_deg = 61.53, unity_khz = 25.338, gm_db = 23, first_stage_db = 114.26, load_regulation_mv = 0.0003, offset_mv = 0.0022
     - buffer_phase_margin, buffer_first_stage, buffer_load_regulation
     -  
   * - ss_cold_high
     - system
     - vbg_v = 1.0026, vbg_pin_side_v = 1.0026, vref_v = 0.60155, code_load_at = 0.0001275, vref_code_deviation = 9.0908e-05, vref_code_error_pct = 0.015112, vdda_settled = 3.6, held_high = 8.6853e-07..0.0042072, clear_ok = 1; vref_code_error_pct = 0.0093617 (vref_cap=10p, vref_load=1t); vref_code_error_pct = 0.017481 (vref_cap=10p, vref_load=60k); vref_code_error_pct = 0.012438 (vref_cap=50p, vref_load=1t); vref_code_error_pct = 0.015112 (vref_cap=50p, vref_load=60k)
     - function_corners, clear_ok, function_vref_corners, vref_code_load
     -  
   * - ff_hot_low
     - startup
     - vce_q1_peak_v = 0.5224, vce_q2_peak_v = 0.4457, vce_dummies_peak_v = 0.2214, vce_q13_peak_v = 0.7353, vce_q14_peak_v = 0.507, vce_a1_peak_v = 0.5049, vce_b1_peak_v = 0.7153, vce_a2_peak_v = 0.5036, vce_b2_peak_v = 0.6241, vce_a3_peak_v = 0.5035, vce_b3_peak_v = 0.508, vce_q3_peak_v = 0.4876, vbg_final = 0.98984, error_pct = 1e-05, vbg_ramp_end_v = 1.0376, pbias_ramp_end_mv = -3.256, vref_final = 0.59391, vref_error_pct = 0.00071, vref_overshoot_pct = 0.0294, vce_max_v = 0.7353, idd_ua = 17.744
     - startup, npn_vce, vref_startup, vref_overshoot
     -  
   * - ff_hot_low
     - headroom
     - margin_mv = 113.92, vce_q2_v = 0.44335, vbg_settled_v = 0.98984
     - saturation_margin
     -  
   * - ff_hot_low
     - loop
     - walk_c = 0, vbg_op_v = 0.98984, pm_deg = 73.78, unity_khz = 3597.2, loop_dc_db = 91.48, ictat_pm_deg = 83.98, ictat_unity_khz = 2128.1, ictat_loop_dc_db = 113.07
     - phase_margin, ictat_phase_margin
     -  
   * - ff_hot_low
     - buffer
     - vbg_op_v = 0.98984, vref_op_v = 0.59391, pm_deg = 59.18, unity_khz = 34.276, gm_db = 22.44, first_stage_db = 88.93, load_regulation_mv = 0.0032, offset_mv = 0.005
     - buffer_phase_margin, buffer_first_stage, buffer_load_regulation
     -  
   * - ff_hot_low
     - system
     - vbg_v = 0.98728, vbg_pin_side_v = 0.98735, vref_v = 0.59241, code_load_at = 0.0001275, vref_code_deviation = 6.9865e-07, vref_code_error_pct = 0.00011793, vdda_settled = 2.7, held_high = 1.8321e-06..0.0050449, clear_ok = 1; vref_code_error_pct = 0.0001463 (vref_cap=10p, vref_load=1t); vref_code_error_pct = 0.00031208 (vref_cap=10p, vref_load=60k); vref_code_error_pct = 0.0016084 (vref_cap=50p, vref_load=1t); vref_code_error_pct = 0.00011793 (vref_cap=50p, vref_load=60k)
     - function_corners, clear_ok, function_vref_corners, vref_code_load
     -  
   * - ss_cold_bcs
     - startup
     - vce_q1_peak_v = 0.7727, vce_q2_peak_v = 0.7213, vce_dummies_peak_v = 0.1568, vce_q13_peak_v = 1.0686, vce_q14_peak_v = 0.7419, vce_a1_peak_v = 0.7518, vce_b1_peak_v = 0.8864, vce_a2_peak_v = 0.7678, vce_b2_peak_v = 0.8454, vce_a3_peak_v = 0.7677, vce_b3_peak_v = 0.7427, vce_q3_peak_v = 0.749, vbg_final = 0.99287, error_pct = 0, vbg_ramp_end_v = 1.0877, pbias_ramp_end_mv = -8.252, vref_final = 0.59572, vref_error_pct = 0.00185, vref_overshoot_pct = 1.2403, vce_max_v = 1.0686, idd_ua = 11.651
     - startup, npn_vce, vref_startup
     - vref_overshoot (1.2403 %)
   * - ss_cold_bcs
     - headroom
     - margin_mv = 113.53, vce_q2_v = 0.71511, vbg_settled_v = 0.99287
     - saturation_margin
     -  
   * - ss_cold_bcs
     - loop
     - walk_c = 0, vbg_op_v = 0.99287, pm_deg = 73.49, unity_khz = 3835.4, loop_dc_db = 100.05, ictat_pm_deg = 84.74, ictat_unity_khz = 2353, ictat_loop_dc_db = 121.52
     - phase_margin, ictat_phase_margin
     -  
   * - ss_cold_bcs
     - buffer
     - vbg_op_v = 0.99287, vref_op_v = 0.59572, pm_deg = 57.66, unity_khz = 34.568, gm_db = 21.76, first_stage_db = 109.26, load_regulation_mv = 0.0005, offset_mv = -0.0001
     - buffer_phase_margin, buffer_first_stage, buffer_load_regulation
     -  
   * - ss_cold_bcs
     - system
     - vbg_v = 0.99143, vbg_pin_side_v = 0.99147, vref_v = 0.59488, code_load_at = 0.0001275, vref_code_deviation = 3.4697e-07, vref_code_error_pct = 5.8326e-05, vdda_settled = 2.7, held_high = 7.5691e-07..0.0033298, clear_ok = 1; vref_code_error_pct = 8.6275e-06 (vref_cap=10p, vref_load=1t); vref_code_error_pct = 4.7885e-05 (vref_cap=10p, vref_load=60k); vref_code_error_pct = 0.0033564 (vref_cap=50p, vref_load=1t); vref_code_error_pct = 5.8326e-05 (vref_cap=50p, vref_load=60k)
     - function_corners, clear_ok, function_vref_corners, vref_code_load
     -  
   * - ff_hot_wcs
     - startup
     - vce_q1_peak_v = 0.5315, vce_q2_peak_v = 0.4516, vce_dummies_peak_v = 0.2307, vce_q13_peak_v = 0.7416, vce_q14_peak_v = 0.5268, vce_a1_peak_v = 0.5197, vce_b1_peak_v = 0.6899, vce_a2_peak_v = 0.5221, vce_b2_peak_v = 0.6107, vce_a3_peak_v = 0.5219, vce_b3_peak_v = 0.5241, vce_q3_peak_v = 0.5021, vbg_final = 1.0048, error_pct = 0.0001, vbg_ramp_end_v = 1.0666, pbias_ramp_end_mv = -8.286, vref_final = 0.60288, vref_error_pct = 0.06791, vref_overshoot_pct = 0, vce_max_v = 0.7416, idd_ua = 14.177
     - startup, npn_vce, vref_startup, vref_overshoot
     -  
   * - ff_hot_wcs
     - headroom
     - margin_mv = 100.75, vce_q2_v = 0.44598, vbg_settled_v = 1.0048
     - saturation_margin
     -  
   * - ff_hot_wcs
     - loop
     - walk_c = 0, vbg_op_v = 1.0048, pm_deg = 80.76, unity_khz = 2398.8, loop_dc_db = 91.39, ictat_pm_deg = 83.83, ictat_unity_khz = 1433.6, ictat_loop_dc_db = 113.06
     - phase_margin, ictat_phase_margin
     -  
   * - ff_hot_wcs
     - buffer
     - vbg_op_v = 1.0048, vref_op_v = 0.60288, pm_deg = 62.97, unity_khz = 25.027, gm_db = 23.73, first_stage_db = 89.35, load_regulation_mv = 0.0027, offset_mv = 0.0036
     - buffer_phase_margin, buffer_first_stage, buffer_load_regulation
     -  
   * - ff_hot_wcs
     - system
     - vbg_v = 1.0023, vbg_pin_side_v = 1.0023, vref_v = 0.60141, code_load_at = 0.0001275, vref_code_deviation = 0.00015693, vref_code_error_pct = 0.026093, vdda_settled = 2.7, held_high = 1.8321e-06..0.0052711, clear_ok = 1; vref_code_error_pct = 0.016617 (vref_cap=10p, vref_load=1t); vref_code_error_pct = 0.030096 (vref_cap=10p, vref_load=60k); vref_code_error_pct = 0.011736 (vref_cap=50p, vref_load=1t); vref_code_error_pct = 0.026093 (vref_cap=50p, vref_load=60k)
     - function_corners, clear_ok, function_vref_corners, vref_code_load
     -  
   * - sf_cold
     - startup
     - vce_q1_peak_v = 0.7706, vce_q2_peak_v = 0.7202, vce_dummies_peak_v = 0.1455, vce_q13_peak_v = 1.0548, vce_q14_peak_v = 0.7441, vce_a1_peak_v = 0.7537, vce_b1_peak_v = 0.9164, vce_a2_peak_v = 0.7751, vce_b2_peak_v = 0.8745, vce_a3_peak_v = 0.7753, vce_b3_peak_v = 0.7426, vce_q3_peak_v = 0.7586, vbg_final = 0.99808, error_pct = 3e-05, vbg_ramp_end_v = 1.1144, pbias_ramp_end_mv = -7.4, vref_final = 0.59885, vref_error_pct = 0.01131, vref_overshoot_pct = 0.00224, vce_max_v = 1.0548, idd_ua = 10.307
     - startup, npn_vce, vref_startup, vref_overshoot
     -  
   * - sf_cold
     - headroom
     - margin_mv = 138.33, vce_q2_v = 0.71461, vbg_settled_v = 0.99808
     - saturation_margin
     -  
   * - sf_cold
     - loop
     - sf_cold failed: the command of bench loop exited with 1: loop bench failed: loop_settle: doAnalyses: TRAN:  Timestep too small; time = 1.70448e-06, timestep = 1.25e-18: trouble with xcore.x35:npn13g2_nx_vbic-instance q.xcore.x35.qnpn13g2; see build/crossings/spec/loop/sf_cold/command.log
     -  
     - phase_margin (the run failed), ictat_phase_margin (the run failed)
   * - sf_cold
     - buffer
     - sf_cold failed: the command of bench buffer exited with 1: buffer bench failed: buffer_settle: doAnalyses: TRAN:  Timestep too small; time = 1.70448e-06, timestep = 1.25e-18: trouble with xdut.xcore.x35:npn13g2_nx_vbic-instance q.xdut.xcore.x35.qnpn13g2; see build/crossings/spec/buffer/sf_cold/command.log
     -  
     - buffer_phase_margin (the run failed), buffer_first_stage (the run failed), buffer_load_regulation (the run failed)
   * - sf_cold
     - system
     - vbg_v = 0.99665, vbg_pin_side_v = 0.99669, vref_v = 0.59802, code_load_at = 0.0001275, vref_code_deviation = 1.046e-05, vref_code_error_pct = 0.0017491, vdda_settled = 2.7, held_high = 7.2889e-07..0.0035167, clear_ok = 1; vref_code_error_pct = 0.0011433 (vref_cap=10p, vref_load=1t); vref_code_error_pct = 0.0023321 (vref_cap=10p, vref_load=60k); vref_code_error_pct = 0.0018664 (vref_cap=50p, vref_load=1t); vref_code_error_pct = 0.0017491 (vref_cap=50p, vref_load=60k)
     - function_corners, clear_ok, function_vref_corners, vref_code_load
     -  
   * - fs_cold
     - startup
     - vce_q1_peak_v = 0.7719, vce_q2_peak_v = 0.7211, vce_dummies_peak_v = 0.1528, vce_q13_peak_v = 1.0675, vce_q14_peak_v = 0.7472, vce_a1_peak_v = 0.7539, vce_b1_peak_v = 0.919, vce_a2_peak_v = 0.7756, vce_b2_peak_v = 0.8772, vce_a3_peak_v = 0.7759, vce_b3_peak_v = 0.7473, vce_q3_peak_v = 0.7524, vbg_final = 0.99773, error_pct = 2e-05, vbg_ramp_end_v = 1.1191, pbias_ramp_end_mv = -11.187, vref_final = 0.59864, vref_error_pct = 0.01052, vref_overshoot_pct = 0.00448, vce_max_v = 1.0675, idd_ua = 10.262
     - startup, npn_vce, vref_startup, vref_overshoot
     -  
   * - fs_cold
     - headroom
     - margin_mv = 138.31, vce_q2_v = 0.71309, vbg_settled_v = 0.99773
     - saturation_margin
     -  
   * - fs_cold
     - loop
     - walk_c = 0, vbg_op_v = 0.99773, pm_deg = 78.11, unity_khz = 3140.9, loop_dc_db = 100.41, ictat_pm_deg = 84.81, ictat_unity_khz = 1932, ictat_loop_dc_db = 121.28
     - phase_margin, ictat_phase_margin
     -  
   * - fs_cold
     - buffer
     - vbg_op_v = 0.99773, vref_op_v = 0.59864, pm_deg = 59.43, unity_khz = 29.869, gm_db = 22.26, first_stage_db = 112.29, load_regulation_mv = 0.0003, offset_mv = 0.0001
     - buffer_phase_margin, buffer_first_stage, buffer_load_regulation
     -  
   * - fs_cold
     - system
     - vbg_v = 0.99631, vbg_pin_side_v = 0.99635, vref_v = 0.59781, code_load_at = 0.0001275, vref_code_deviation = 1.1656e-05, vref_code_error_pct = 0.0019498, vdda_settled = 2.7, held_high = 7.0751e-07..0.0033545, clear_ok = 1; vref_code_error_pct = 0.0012211 (vref_cap=10p, vref_load=1t); vref_code_error_pct = 0.0025887 (vref_cap=10p, vref_load=60k); vref_code_error_pct = 0.0024604 (vref_cap=50p, vref_load=1t); vref_code_error_pct = 0.0019498 (vref_cap=50p, vref_load=60k)
     - function_corners, clear_ok, function_vref_corners, vref_code_load
     -  
   * - sf_hot
     - startup
     - vce_q1_peak_v = 0.5397, vce_q2_peak_v = 0.4584, vce_dummies_peak_v = 0.2587, vce_q13_peak_v = 0.7869, vce_q14_peak_v = 0.5264, vce_a1_peak_v = 0.5186, vce_b1_peak_v = 0.7658, vce_a2_peak_v = 0.5227, vce_b2_peak_v = 0.6738, vce_a3_peak_v = 0.5226, vce_b3_peak_v = 0.5307, vce_q3_peak_v = 0.5029, vbg_final = 0.99734, error_pct = 2e-05, vbg_ramp_end_v = 1.0953, pbias_ramp_end_mv = -6.037, vref_final = 0.59842, vref_error_pct = 0.01014, vref_overshoot_pct = 0.00018, vce_max_v = 0.7869, idd_ua = 16.059
     - startup, npn_vce, vref_startup, vref_overshoot
     -  
   * - sf_hot
     - headroom
     - margin_mv = 142.25, vce_q2_v = 0.45284, vbg_settled_v = 0.99734
     - saturation_margin
     -  
   * - sf_hot
     - loop
     - walk_c = 0, vbg_op_v = 0.99734, pm_deg = 77.05, unity_khz = 2880.8, loop_dc_db = 92.55, ictat_pm_deg = 83.78, ictat_unity_khz = 1719.5, ictat_loop_dc_db = 112.62
     - phase_margin, ictat_phase_margin
     -  
   * - sf_hot
     - buffer
     - vbg_op_v = 0.99734, vref_op_v = 0.59842, pm_deg = 61.46, unity_khz = 28.658, gm_db = 23.24, first_stage_db = 93.19, load_regulation_mv = 0.0018, offset_mv = 0.0158
     - buffer_phase_margin, buffer_first_stage, buffer_load_regulation
     -  
   * - sf_hot
     - system
     - vbg_v = 0.99485, vbg_pin_side_v = 0.9949, vref_v = 0.59695, code_load_at = 0.0001275, vref_code_deviation = 2.7201e-05, vref_code_error_pct = 0.0045566, vdda_settled = 3.6, held_high = 1.8073e-06..0.0059028, clear_ok = 1; vref_code_error_pct = 0.0024803 (vref_cap=10p, vref_load=1t); vref_code_error_pct = 0.0062128 (vref_cap=10p, vref_load=60k); vref_code_error_pct = 0.0050604 (vref_cap=50p, vref_load=1t); vref_code_error_pct = 0.0045566 (vref_cap=50p, vref_load=60k)
     - function_corners, clear_ok, function_vref_corners, vref_code_load
     -  
   * - fs_hot
     - startup
     - vce_q1_peak_v = 0.5375, vce_q2_peak_v = 0.4565, vce_dummies_peak_v = 0.259, vce_q13_peak_v = 0.7552, vce_q14_peak_v = 0.5239, vce_a1_peak_v = 0.5171, vce_b1_peak_v = 0.8654, vce_a2_peak_v = 0.5198, vce_b2_peak_v = 0.7654, vce_a3_peak_v = 0.5197, vce_b3_peak_v = 0.5359, vce_q3_peak_v = 0.4999, vbg_final = 0.99696, error_pct = 2e-05, vbg_ramp_end_v = 1.1014, pbias_ramp_end_mv = -6.329, vref_final = 0.59819, vref_error_pct = 0.01095, vref_overshoot_pct = 0, vce_max_v = 0.8654, idd_ua = 16.018
     - startup, npn_vce, vref_startup, vref_overshoot
     -  
   * - fs_hot
     - headroom
     - margin_mv = 137.16, vce_q2_v = 0.45061, vbg_settled_v = 0.99696
     - saturation_margin
     -  
   * - fs_hot
     - loop
     - walk_c = 0, vbg_op_v = 0.99696, pm_deg = 77.43, unity_khz = 2900.2, loop_dc_db = 92.53, ictat_pm_deg = 83.8, ictat_unity_khz = 1729.6, ictat_loop_dc_db = 112.34
     - phase_margin, ictat_phase_margin
     -  
   * - fs_hot
     - buffer
     - vbg_op_v = 0.99696, vref_op_v = 0.59819, pm_deg = 61.9, unity_khz = 28.409, gm_db = 23.42, first_stage_db = 90.26, load_regulation_mv = 0.0022, offset_mv = 0.0139
     - buffer_phase_margin, buffer_first_stage, buffer_load_regulation
     -  
   * - fs_hot
     - system
     - vbg_v = 0.99449, vbg_pin_side_v = 0.99453, vref_v = 0.59673, code_load_at = 0.0001275, vref_code_deviation = 2.9516e-05, vref_code_error_pct = 0.0049463, vdda_settled = 3.6, held_high = 1.49e-06..0.0058378, clear_ok = 1; vref_code_error_pct = 0.0026659 (vref_cap=10p, vref_load=1t); vref_code_error_pct = 0.0066734 (vref_cap=10p, vref_load=60k); vref_code_error_pct = 0.0051726 (vref_cap=50p, vref_load=1t); vref_code_error_pct = 0.0049463 (vref_cap=50p, vref_load=60k)
     - function_corners, clear_ok, function_vref_corners, vref_code_load
     -  

Misses
------

Every row that missed or was not measured at a crossing is listed below.

- ss_cold_bcs, startup: vref_overshoot missed, 1.2403 against at most 0.5 %
- sf_cold, loop: phase_margin not measured, because the run failed
- sf_cold, loop: ictat_phase_margin not measured, because the run failed
- sf_cold, buffer: buffer_phase_margin not measured, because the run failed
- sf_cold, buffer: buffer_first_stage not measured, because the run failed
- sf_cold, buffer: buffer_load_regulation not measured, because the run failed
