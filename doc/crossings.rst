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

Results
-------

The figures come from the extracted core and the schematics of the other cells. They were printed by ``signoff sim crossings/hemcurve.toml startup headroom loop buffer system --corner ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs,sf_cold,fs_cold,sf_hot,fs_hot -j 6 --out build/crossings``, which ``make crossings`` runs from the root of the repository. A run that failed is listed with the message of signoff, and its rows count as missed.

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
     - vce_q1_peak_v = 0.7873, vce_q2_peak_v = 0.7347, vce_dummies_peak_v = 0.1521, vce_q13_peak_v = 1.1292, vce_q14_peak_v = 0.7633, vce_a1_peak_v = 0.7616, vce_b1_peak_v = 1.0564, vce_a2_peak_v = 0.7902, vce_b2_peak_v = 1.0141, vce_a3_peak_v = 0.7903, vce_b3_peak_v = 0.7774, vce_q3_peak_v = 0.7686, vbg_final = 1.0039, error_pct = 0.00129, vbg_ramp_end_v = 1.2498, pbias_ramp_end_mv = -7.851, vref_final = 0.60241, vref_error_pct = 0.35295, vce_max_v = 1.1292, idd_ua = 9.7013
     - startup, npn_vce, vref_startup
     -  
   * - ss_cold_high
     - headroom
     - margin_mv = 139.1, vce_q2_v = 0.72322, vbg_settled_v = 1.004
     - saturation_margin
     -  
   * - ss_cold_high
     - loop
     - walk_c = 0, vbg_op_v = 1.0039, pm_deg = 81.31, unity_khz = 2546.4, loop_dc_db = 101.1, ictat_pm_deg = 84.92, ictat_unity_khz = 1594, ictat_loop_dc_db = 121.04
     - phase_margin, ictat_phase_margin
     -  
   * - ss_cold_high
     - buffer
     - pm_load0_cap10_deg = 95.17, unity_load0_cap10_khz = 32.172, pm_load0_cap50_deg = 68.06, unity_load0_cap50_khz = 27.215, pm_load10_cap10_deg = 111.1, unity_load10_cap10_khz = 30.636, pm_load10_cap50_deg = 107.4, unity_load10_cap50_khz = 30.595, vbg_op_v = 1.004, vref_op_v = 0.60242, pm_deg = 68.06, unity_khz = 27.215, first_stage_db = 72.27, load_regulation_mv = 0.0329, offset_mv = 0.0445
     - buffer_phase_margin
     -  
   * - ss_cold_high
     - system
     - vbg_v = 1.0039, vbg_pin_side_v = 1.0039, vref_v = 0.60236, vdda_settled = 3.6, held_high = 8.6849e-07..0.0042093, clear_ok = 1
     - function_corners, clear_ok, function_vref_corners
     -  
   * - ff_hot_low
     - startup
     - vce_q1_peak_v = 0.5223, vce_q2_peak_v = 0.4457, vce_dummies_peak_v = 0.2212, vce_q13_peak_v = 0.7355, vce_q14_peak_v = 0.507, vce_a1_peak_v = 0.5049, vce_b1_peak_v = 0.7163, vce_a2_peak_v = 0.5036, vce_b2_peak_v = 0.6252, vce_a3_peak_v = 0.5035, vce_b3_peak_v = 0.5078, vce_q3_peak_v = 0.4876, vbg_final = 0.98984, error_pct = 3e-05, vbg_ramp_end_v = 1.0375, pbias_ramp_end_mv = -3.336, vref_final = 0.59394, vref_error_pct = 0.00838, vce_max_v = 0.7355, idd_ua = 17.744
     - startup, npn_vce, vref_startup
     -  
   * - ff_hot_low
     - headroom
     - margin_mv = 113.91, vce_q2_v = 0.44335, vbg_settled_v = 0.98984
     - saturation_margin
     -  
   * - ff_hot_low
     - loop
     - walk_c = 0, vbg_op_v = 0.98984, pm_deg = 73.74, unity_khz = 3599, loop_dc_db = 91.53, ictat_pm_deg = 83.98, ictat_unity_khz = 2128, ictat_loop_dc_db = 113.07
     - phase_margin, ictat_phase_margin
     -  
   * - ff_hot_low
     - buffer
     - pm_load0_cap10_deg = 89.55, unity_load0_cap10_khz = 42.786, pm_load0_cap50_deg = 60.69, unity_load0_cap50_khz = 35.343, pm_load10_cap10_deg = 104.25, unity_load10_cap10_khz = 38.286, pm_load10_cap50_deg = 98.3, unity_load10_cap50_khz = 38.066, vbg_op_v = 0.98984, vref_op_v = 0.59394, pm_deg = 60.69, unity_khz = 35.343, first_stage_db = 67.93, load_regulation_mv = 0.0601, offset_mv = 0.0397
     - buffer_phase_margin
     -  
   * - ff_hot_low
     - system
     - vbg_v = 0.98975, vbg_pin_side_v = 0.98982, vref_v = 0.59387, vdda_settled = 2.7, held_high = 1.8321e-06..0.00506, clear_ok = 1
     - function_corners, clear_ok, function_vref_corners
     -  
   * - ss_cold_bcs
     - startup
     - vce_q1_peak_v = 0.7727, vce_q2_peak_v = 0.7212, vce_dummies_peak_v = 0.1564, vce_q13_peak_v = 1.0682, vce_q14_peak_v = 0.7418, vce_a1_peak_v = 0.7518, vce_b1_peak_v = 0.8864, vce_a2_peak_v = 0.7678, vce_b2_peak_v = 0.8454, vce_a3_peak_v = 0.7677, vce_b3_peak_v = 0.7425, vce_q3_peak_v = 0.7487, vbg_final = 0.99286, error_pct = 6e-05, vbg_ramp_end_v = 1.0887, pbias_ramp_end_mv = -8.233, vref_final = 0.59574, vref_error_pct = 0.02461, vce_max_v = 1.0682, idd_ua = 11.651
     - startup, npn_vce, vref_startup
     -  
   * - ss_cold_bcs
     - headroom
     - margin_mv = 113.53, vce_q2_v = 0.71511, vbg_settled_v = 0.99287
     - saturation_margin
     -  
   * - ss_cold_bcs
     - loop
     - walk_c = 0, vbg_op_v = 0.99286, pm_deg = 73.45, unity_khz = 3836.7, loop_dc_db = 100.11, ictat_pm_deg = 84.74, ictat_unity_khz = 2352.9, ictat_loop_dc_db = 121.52
     - phase_margin, ictat_phase_margin
     -  
   * - ss_cold_bcs
     - buffer
     - pm_load0_cap10_deg = 89.25, unity_load0_cap10_khz = 43.247, pm_load0_cap50_deg = 60.57, unity_load0_cap50_khz = 35.752, pm_load10_cap10_deg = 105.8, unity_load10_cap10_khz = 40.936, pm_load10_cap50_deg = 100.83, unity_load10_cap50_khz = 40.793, vbg_op_v = 0.99287, vref_op_v = 0.59574, pm_deg = 60.57, unity_khz = 35.752, first_stage_db = 82.17, load_regulation_mv = 0.0116, offset_mv = 0.0172
     - buffer_phase_margin
     -  
   * - ss_cold_bcs
     - system
     - vbg_v = 0.9928, vbg_pin_side_v = 0.99284, vref_v = 0.59571, vdda_settled = 2.7, held_high = 7.5691e-07..0.0033335, clear_ok = 1
     - function_corners, clear_ok, function_vref_corners
     -  
   * - ff_hot_wcs
     - startup
     - vce_q1_peak_v = 0.5313, vce_q2_peak_v = 0.4516, vce_dummies_peak_v = 0.2307, vce_q13_peak_v = 0.7416, vce_q14_peak_v = 0.5268, vce_a1_peak_v = 0.5197, vce_b1_peak_v = 0.6915, vce_a2_peak_v = 0.5222, vce_b2_peak_v = 0.6106, vce_a3_peak_v = 0.522, vce_b3_peak_v = 0.5239, vce_q3_peak_v = 0.5018, vbg_final = 1.0048, error_pct = 0.0002, vbg_ramp_end_v = 1.0674, pbias_ramp_end_mv = -8.235, vref_final = 0.60289, vref_error_pct = 0.11415, vce_max_v = 0.7416, idd_ua = 14.177
     - startup, npn_vce, vref_startup
     -  
   * - ff_hot_wcs
     - headroom
     - margin_mv = 100.75, vce_q2_v = 0.44598, vbg_settled_v = 1.0048
     - saturation_margin
     -  
   * - ff_hot_wcs
     - loop
     - walk_c = 0, vbg_op_v = 1.0048, pm_deg = 80.72, unity_khz = 2400.6, loop_dc_db = 91.42, ictat_pm_deg = 83.83, ictat_unity_khz = 1433.6, ictat_loop_dc_db = 113.06
     - phase_margin, ictat_phase_margin
     -  
   * - ff_hot_wcs
     - buffer
     - pm_load0_cap10_deg = 95.63, unity_load0_cap10_khz = 31.851, pm_load0_cap50_deg = 68.29, unity_load0_cap50_khz = 26.895, pm_load10_cap10_deg = 109.63, unity_load10_cap10_khz = 28.535, pm_load10_cap50_deg = 105.2, unity_load10_cap50_khz = 28.456, vbg_op_v = 1.0048, vref_op_v = 0.6029, pm_deg = 68.29, unity_khz = 26.895, first_stage_db = 69.05, load_regulation_mv = 0.0539, offset_mv = 0.0181
     - buffer_phase_margin
     -  
   * - ff_hot_wcs
     - system
     - vbg_v = 1.0047, vbg_pin_side_v = 1.0048, vref_v = 0.60282, vdda_settled = 2.7, held_high = 1.8321e-06..0.0052908, clear_ok = 1
     - function_corners, clear_ok, function_vref_corners
     -  
   * - sf_cold
     - startup
     - vce_q1_peak_v = 0.7706, vce_q2_peak_v = 0.7202, vce_dummies_peak_v = 0.1453, vce_q13_peak_v = 1.0544, vce_q14_peak_v = 0.744, vce_a1_peak_v = 0.7536, vce_b1_peak_v = 0.9164, vce_a2_peak_v = 0.775, vce_b2_peak_v = 0.8745, vce_a3_peak_v = 0.7753, vce_b3_peak_v = 0.7423, vce_q3_peak_v = 0.7585, vbg_final = 0.99808, error_pct = 0.00023, vbg_ramp_end_v = 1.1158, pbias_ramp_end_mv = -7.413, vref_final = 0.59886, vref_error_pct = 0.1137, vce_max_v = 1.0544, idd_ua = 10.306
     - startup, npn_vce, vref_startup
     -  
   * - sf_cold
     - headroom
     - margin_mv = 138.32, vce_q2_v = 0.71461, vbg_settled_v = 0.99808
     - saturation_margin
     -  
   * - sf_cold
     - loop
     - walk_c = 0, vbg_op_v = 0.99808, pm_deg = 77.66, unity_khz = 3125.5, loop_dc_db = 100.46, ictat_pm_deg = 84.79, ictat_unity_khz = 1921.8, ictat_loop_dc_db = 121.35
     - phase_margin, ictat_phase_margin
     -  
   * - sf_cold
     - buffer
     - pm_load0_cap10_deg = 92.8, unity_load0_cap10_khz = 38.072, pm_load0_cap50_deg = 64.74, unity_load0_cap50_khz = 31.808, pm_load10_cap10_deg = 109.1, unity_load10_cap10_khz = 36.416, pm_load10_cap50_deg = 104.8, unity_load10_cap50_khz = 36.336, vbg_op_v = 0.99808, vref_op_v = 0.59886, pm_deg = 64.74, unity_khz = 31.808, first_stage_db = 82.35, load_regulation_mv = 0.0111, offset_mv = 0.0164
     - buffer_phase_margin
     -  
   * - sf_cold
     - system
     - vbg_v = 0.99801, vbg_pin_side_v = 0.99805, vref_v = 0.59884, vdda_settled = 2.7, held_high = 7.2892e-07..0.0035175, clear_ok = 1
     - function_corners, clear_ok, function_vref_corners
     -  
   * - fs_cold
     - startup
     - vce_q1_peak_v = 0.7719, vce_q2_peak_v = 0.7211, vce_dummies_peak_v = 0.1528, vce_q13_peak_v = 1.0672, vce_q14_peak_v = 0.7471, vce_a1_peak_v = 0.7539, vce_b1_peak_v = 0.919, vce_a2_peak_v = 0.7756, vce_b2_peak_v = 0.8772, vce_a3_peak_v = 0.7759, vce_b3_peak_v = 0.7471, vce_q3_peak_v = 0.7521, vbg_final = 0.99772, error_pct = 5e-05, vbg_ramp_end_v = 1.1201, pbias_ramp_end_mv = -11.194, vref_final = 0.59865, vref_error_pct = 0.03815, vce_max_v = 1.0672, idd_ua = 10.262
     - startup, npn_vce, vref_startup
     -  
   * - fs_cold
     - headroom
     - margin_mv = 138.31, vce_q2_v = 0.71309, vbg_settled_v = 0.99772
     - saturation_margin
     -  
   * - fs_cold
     - loop
     - walk_c = 0, vbg_op_v = 0.99772, pm_deg = 78.07, unity_khz = 3142.4, loop_dc_db = 100.47, ictat_pm_deg = 84.81, ictat_unity_khz = 1932, ictat_loop_dc_db = 121.28
     - phase_margin, ictat_phase_margin
     -  
   * - fs_cold
     - buffer
     - pm_load0_cap10_deg = 92.54, unity_load0_cap10_khz = 37.389, pm_load0_cap50_deg = 64.59, unity_load0_cap50_khz = 31.273, pm_load10_cap10_deg = 108.76, unity_load10_cap10_khz = 35.557, pm_load10_cap50_deg = 104.49, unity_load10_cap50_khz = 35.478, vbg_op_v = 0.99772, vref_op_v = 0.59865, pm_deg = 64.59, unity_khz = 31.273, first_stage_db = 82.96, load_regulation_mv = 0.0107, offset_mv = 0.0157
     - buffer_phase_margin
     -  
   * - fs_cold
     - system
     - vbg_v = 0.99766, vbg_pin_side_v = 0.9977, vref_v = 0.59862, vdda_settled = 2.7, held_high = 7.0751e-07..0.0033556, clear_ok = 1
     - function_corners, clear_ok, function_vref_corners
     -  
   * - sf_hot
     - startup
     - vce_q1_peak_v = 0.5393, vce_q2_peak_v = 0.4581, vce_dummies_peak_v = 0.2584, vce_q13_peak_v = 0.7865, vce_q14_peak_v = 0.5264, vce_a1_peak_v = 0.5186, vce_b1_peak_v = 0.7689, vce_a2_peak_v = 0.5227, vce_b2_peak_v = 0.677, vce_a3_peak_v = 0.5226, vce_b3_peak_v = 0.5303, vce_q3_peak_v = 0.5026, vbg_final = 0.99733, error_pct = 2e-05, vbg_ramp_end_v = 1.0956, pbias_ramp_end_mv = -6.032, vref_final = 0.59855, vref_error_pct = 0.01061, vce_max_v = 0.7865, idd_ua = 16.053
     - startup, npn_vce, vref_startup
     -  
   * - sf_hot
     - headroom
     - margin_mv = 142.25, vce_q2_v = 0.45283, vbg_settled_v = 0.99733
     - saturation_margin
     -  
   * - sf_hot
     - loop
     - walk_c = 0, vbg_op_v = 0.99733, pm_deg = 77.01, unity_khz = 2882.6, loop_dc_db = 92.59, ictat_pm_deg = 83.78, ictat_unity_khz = 1719.5, ictat_loop_dc_db = 112.62
     - phase_margin, ictat_phase_margin
     -  
   * - sf_hot
     - buffer
     - pm_load0_cap10_deg = 92.7, unity_load0_cap10_khz = 36.387, pm_load0_cap50_deg = 64.66, unity_load0_cap50_khz = 30.412, pm_load10_cap10_deg = 107, unity_load10_cap10_khz = 32.478, pm_load10_cap50_deg = 101.91, unity_load10_cap50_khz = 32.347, vbg_op_v = 0.99733, vref_op_v = 0.59855, pm_deg = 64.66, unity_khz = 30.412, first_stage_db = 61.66, load_regulation_mv = 0.1305, offset_mv = 0.1527
     - buffer_phase_margin
     -  
   * - sf_hot
     - system
     - vbg_v = 0.99726, vbg_pin_side_v = 0.99731, vref_v = 0.59841, vdda_settled = 3.6, held_high = 1.8074e-06..0.0058987, clear_ok = 1
     - function_corners, clear_ok, function_vref_corners
     -  
   * - fs_hot
     - startup
     - vce_q1_peak_v = 0.5371, vce_q2_peak_v = 0.4562, vce_dummies_peak_v = 0.2591, vce_q13_peak_v = 0.7551, vce_q14_peak_v = 0.5239, vce_a1_peak_v = 0.5171, vce_b1_peak_v = 0.8681, vce_a2_peak_v = 0.5199, vce_b2_peak_v = 0.7682, vce_a3_peak_v = 0.5197, vce_b3_peak_v = 0.5354, vce_q3_peak_v = 0.4996, vbg_final = 0.99696, error_pct = 2e-05, vbg_ramp_end_v = 1.1018, pbias_ramp_end_mv = -6.343, vref_final = 0.59833, vref_error_pct = 0.01526, vce_max_v = 0.8681, idd_ua = 16.011
     - startup, npn_vce, vref_startup
     -  
   * - fs_hot
     - headroom
     - margin_mv = 137.16, vce_q2_v = 0.45061, vbg_settled_v = 0.99696
     - saturation_margin
     -  
   * - fs_hot
     - loop
     - walk_c = 0, vbg_op_v = 0.99696, pm_deg = 77.38, unity_khz = 2902, loop_dc_db = 92.58, ictat_pm_deg = 83.8, ictat_unity_khz = 1729.6, ictat_loop_dc_db = 112.34
     - phase_margin, ictat_phase_margin
     -  
   * - fs_hot
     - buffer
     - pm_load0_cap10_deg = 92.46, unity_load0_cap10_khz = 35.755, pm_load0_cap50_deg = 64.53, unity_load0_cap50_khz = 29.921, pm_load10_cap10_deg = 106.69, unity_load10_cap10_khz = 31.732, pm_load10_cap50_deg = 101.64, unity_load10_cap50_khz = 31.604, vbg_op_v = 0.99696, vref_op_v = 0.59833, pm_deg = 64.53, unity_khz = 29.921, first_stage_db = 62.92, load_regulation_mv = 0.1161, offset_mv = 0.1528
     - buffer_phase_margin
     -  
   * - fs_hot
     - system
     - vbg_v = 0.99689, vbg_pin_side_v = 0.99693, vref_v = 0.5982, vdda_settled = 3.6, held_high = 1.4901e-06..0.0058295, clear_ok = 1
     - function_corners, clear_ok, function_vref_corners
     -  

Misses
------

Every row was met at every crossing.
