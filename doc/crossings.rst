Crossing corners
================

The three sign-off corners tie slow MOS to cold, low vdda and worst-case passives, and fast MOS to hot, high vdda and best-case passives. The crossing corners below combine the ranges of the specification in the ways those three leave out. The corners count as closed only after the start-up, headroom, loop, buffer, system and power_up_code benches have run once at every crossing. The power_up_code bench runs with vdda at 3.6 V and codes 15 and -1 at every crossing, as its rows set them. These runs are made outside CI, on the extracted netlist of the drawn core and the schematic netlists of the other six cells. This page is written by crossings/report.py, which ``make crossings`` runs.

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
   * - startup_code_load
     - ``power_up_code.error_pct``
     - at most 1 %

Results
-------

The figures come from the extracted core and the schematics of the other cells. They were printed by ``signoff sim crossings/hemcurve.toml startup headroom loop buffer system power_up_code --corner ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs,sf_cold,fs_cold,sf_hot,fs_hot -j 4 --out build/crossings``, which ``make crossings`` runs from the root of the repository. The start-up bench runs four loads on vref (0 and 10 uA with 10 and 50 pF) and the headroom bench two (0 and 10 uA), and each prints the worst of its loads, which is the figure judged. The system deck runs once at its own load (10 uA and 50 pF) and once at each of the four loads of the vref_code_load row, which is judged at the worst of the four. A run that failed is listed with the message of signoff, and its rows count as missed.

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
     - vce_q1_peak_v = 0.7876, vce_q2_peak_v = 0.7349, vce_dummies_peak_v = 0.1522, vce_q13_peak_v = 1.1293, vce_q14_peak_v = 0.7634, vce_a1_peak_v = 0.7616, vce_b1_peak_v = 1.0552, vce_a2_peak_v = 0.7903, vce_b2_peak_v = 1.013, vce_a3_peak_v = 0.7903, vce_b3_peak_v = 0.7776, vce_q3_peak_v = 0.7688, vbg_final = 1.0039, error_pct = 0.02689, vbg_ramp_end_v = 1.248, pbias_ramp_end_mv = -7.926, vref_final = 0.60237, vref_error_pct = 0.18665, vref_overshoot_pct = 0, vce_max_v = 1.1293, idd_ua = 9.7052
     - startup, npn_vce, vref_startup, vref_overshoot
     -  
   * - ss_cold_high
     - headroom
     - margin_mv = 139.1, vce_q2_v = 0.72322, vbg_settled_v = 1.0039
     - saturation_margin
     -  
   * - ss_cold_high
     - loop
     - walk_c = 0, vbg_op_v = 1.0039, pm_deg = 81.37, unity_khz = 2545.1, loop_dc_db = 101.04, ictat_pm_deg = 84.92, ictat_unity_khz = 1594, ictat_loop_dc_db = 121.04
     - phase_margin, ictat_phase_margin
     -  
   * - ss_cold_high
     - buffer
     - vbg_op_v = 1.0039, vref_op_v = 0.60237, pm_deg = 82.86, unity_khz = 27.103, gm_db = 20.69, first_stage_db = 114.26, load_regulation_mv = 0.0003, offset_mv = 0.0022
     - buffer_phase_margin, buffer_first_stage, buffer_load_regulation
     -  
   * - ss_cold_high
     - system
     - vbg_v = 1.0039, vbg_pin_side_v = 1.0039, vref_v = 0.60235, first_load_at = 0.0001275, second_load_at = 0.0002075, vref_first_end = 0.60152, vref_first_error = 0.00035094, vref_second_error = 0.00080504, vref_code_first_pct = 0.058342, vref_code_second_pct = 0.13365, vref_code_error_pct = 0.13365, vdda_settled = 3.6, held_high = 8.6844e-07..0.056477, clear_ok = 1; vref_code_error_pct = 0.1003 (vref_cap=10p, vref_load=1t); vref_code_error_pct = 0.14021 (vref_cap=10p, vref_load=60k); vref_code_error_pct = 0.043209 (vref_cap=50p, vref_load=1t); vref_code_error_pct = 0.13365 (vref_cap=50p, vref_load=60k)
     - function_corners, clear_ok, function_vref_corners, vref_code_load
     -  
   * - ss_cold_high
     - power_up_code
     - error_pct = 0.028724 (tap_word=15, vdd=3.6); error_pct = 0.02683 (tap_word=31, vdd=3.6)
     - startup_code_load
     -  
   * - ff_hot_low
     - startup
     - vce_q1_peak_v = 0.5224, vce_q2_peak_v = 0.4457, vce_dummies_peak_v = 0.2214, vce_q13_peak_v = 0.7354, vce_q14_peak_v = 0.507, vce_a1_peak_v = 0.5049, vce_b1_peak_v = 0.7157, vce_a2_peak_v = 0.5035, vce_b2_peak_v = 0.6246, vce_a3_peak_v = 0.5035, vce_b3_peak_v = 0.5079, vce_q3_peak_v = 0.4876, vbg_final = 0.98984, error_pct = 4e-05, vbg_ramp_end_v = 1.0379, pbias_ramp_end_mv = -3.25, vref_final = 0.59391, vref_error_pct = 0.03295, vref_overshoot_pct = 0.00051, vce_max_v = 0.7354, idd_ua = 17.744
     - startup, npn_vce, vref_startup, vref_overshoot
     -  
   * - ff_hot_low
     - headroom
     - margin_mv = 113.92, vce_q2_v = 0.44335, vbg_settled_v = 0.98984
     - saturation_margin
     -  
   * - ff_hot_low
     - loop
     - walk_c = 0, vbg_op_v = 0.98984, pm_deg = 73.78, unity_khz = 3597.9, loop_dc_db = 91.48, ictat_pm_deg = 83.98, ictat_unity_khz = 2128.1, ictat_loop_dc_db = 113.07
     - phase_margin, ictat_phase_margin
     -  
   * - ff_hot_low
     - buffer
     - vbg_op_v = 0.98984, vref_op_v = 0.59391, pm_deg = 79.16, unity_khz = 36.24, gm_db = 23.69, first_stage_db = 88.93, load_regulation_mv = 0.0032, offset_mv = 0.005
     - buffer_phase_margin, buffer_first_stage, buffer_load_regulation
     -  
   * - ff_hot_low
     - system
     - vbg_v = 0.98975, vbg_pin_side_v = 0.98982, vref_v = 0.59389, first_load_at = 0.0001275, second_load_at = 0.0002075, vref_first_end = 0.59241, vref_first_error = 3.705e-05, vref_second_error = 3.8043e-06, vref_code_first_pct = 0.0062541, vref_code_second_pct = 0.00064057, vref_code_error_pct = 0.0062541, vdda_settled = 2.7, held_high = 1.8321e-06..0.098882, clear_ok = 1; vref_code_error_pct = 0.0033547 (vref_cap=10p, vref_load=1t); vref_code_error_pct = 0.0076732 (vref_cap=10p, vref_load=60k); vref_code_error_pct = 5.8825e-05 (vref_cap=50p, vref_load=1t); vref_code_error_pct = 0.0062541 (vref_cap=50p, vref_load=60k)
     - function_corners, clear_ok, function_vref_corners, vref_code_load
     -  
   * - ff_hot_low
     - power_up_code
     - error_pct = 9.7645e-05 (tap_word=15, vdd=3.6); error_pct = 3.0385e-05 (tap_word=31, vdd=3.6)
     - startup_code_load
     -  
   * - ss_cold_bcs
     - startup
     - vce_q1_peak_v = 0.7727, vce_q2_peak_v = 0.7213, vce_dummies_peak_v = 0.1566, vce_q13_peak_v = 1.0685, vce_q14_peak_v = 0.7419, vce_a1_peak_v = 0.7518, vce_b1_peak_v = 0.8859, vce_a2_peak_v = 0.7679, vce_b2_peak_v = 0.8449, vce_a3_peak_v = 0.7677, vce_b3_peak_v = 0.7427, vce_q3_peak_v = 0.749, vbg_final = 0.99287, error_pct = 1e-05, vbg_ramp_end_v = 1.0881, pbias_ramp_end_mv = -8.27, vref_final = 0.59572, vref_error_pct = 0.01336, vref_overshoot_pct = 0, vce_max_v = 1.0685, idd_ua = 11.651
     - startup, npn_vce, vref_startup, vref_overshoot
     -  
   * - ss_cold_bcs
     - headroom
     - margin_mv = 113.53, vce_q2_v = 0.71511, vbg_settled_v = 0.99287
     - saturation_margin
     -  
   * - ss_cold_bcs
     - loop
     - walk_c = 0, vbg_op_v = 0.99287, pm_deg = 73.49, unity_khz = 3836.1, loop_dc_db = 100.05, ictat_pm_deg = 84.74, ictat_unity_khz = 2353, ictat_loop_dc_db = 121.52
     - phase_margin, ictat_phase_margin
     -  
   * - ss_cold_bcs
     - buffer
     - vbg_op_v = 0.99287, vref_op_v = 0.59572, pm_deg = 77.15, unity_khz = 36.41, gm_db = 21.94, first_stage_db = 109.26, load_regulation_mv = 0.0005, offset_mv = -0.0001
     - buffer_phase_margin, buffer_first_stage, buffer_load_regulation
     -  
   * - ss_cold_bcs
     - system
     - vbg_v = 0.99281, vbg_pin_side_v = 0.99285, vref_v = 0.59571, first_load_at = 0.0001275, second_load_at = 0.0002075, vref_first_end = 0.59488, vref_first_error = 2.4399e-05, vref_second_error = 7.851e-06, vref_code_first_pct = 0.0041014, vref_code_second_pct = 0.0013179, vref_code_error_pct = 0.0041014, vdda_settled = 2.7, held_high = 7.5691e-07..0.055746, clear_ok = 1; vref_code_error_pct = 0.0020758 (vref_cap=10p, vref_load=1t); vref_code_error_pct = 0.0049959 (vref_cap=10p, vref_load=60k); vref_code_error_pct = 6.8754e-05 (vref_cap=50p, vref_load=1t); vref_code_error_pct = 0.0041014 (vref_cap=50p, vref_load=60k)
     - function_corners, clear_ok, function_vref_corners, vref_code_load
     -  
   * - ss_cold_bcs
     - power_up_code
     - error_pct = 0 (tap_word=15, vdd=3.6); error_pct = 1.0085e-05 (tap_word=31, vdd=3.6)
     - startup_code_load
     -  
   * - ff_hot_wcs
     - startup
     - vce_q1_peak_v = 0.5314, vce_q2_peak_v = 0.4516, vce_dummies_peak_v = 0.2307, vce_q13_peak_v = 0.7412, vce_q14_peak_v = 0.5268, vce_a1_peak_v = 0.5197, vce_b1_peak_v = 0.6905, vce_a2_peak_v = 0.5221, vce_b2_peak_v = 0.6103, vce_a3_peak_v = 0.5219, vce_b3_peak_v = 0.5241, vce_q3_peak_v = 0.502, vbg_final = 1.0048, error_pct = 0.0001, vbg_ramp_end_v = 1.0676, pbias_ramp_end_mv = -8.255, vref_final = 0.60288, vref_error_pct = 0.44538, vref_overshoot_pct = 0, vce_max_v = 0.7412, idd_ua = 14.177
     - startup, npn_vce, vref_startup, vref_overshoot
     -  
   * - ff_hot_wcs
     - headroom
     - margin_mv = 100.75, vce_q2_v = 0.44598, vbg_settled_v = 1.0048
     - saturation_margin
     -  
   * - ff_hot_wcs
     - loop
     - walk_c = 0, vbg_op_v = 1.0048, pm_deg = 80.77, unity_khz = 2399.1, loop_dc_db = 91.39, ictat_pm_deg = 83.83, ictat_unity_khz = 1433.6, ictat_loop_dc_db = 113.06
     - phase_margin, ictat_phase_margin
     -  
   * - ff_hot_wcs
     - buffer
     - vbg_op_v = 1.0048, vref_op_v = 0.60288, pm_deg = 84.74, unity_khz = 26.87, gm_db = 22.35, first_stage_db = 89.35, load_regulation_mv = 0.0027, offset_mv = 0.0036
     - buffer_phase_margin, buffer_first_stage, buffer_load_regulation
     -  
   * - ff_hot_wcs
     - system
     - vbg_v = 1.0047, vbg_pin_side_v = 1.0048, vref_v = 0.60286, first_load_at = 0.0001275, second_load_at = 0.0002075, vref_first_end = 0.60137, vref_first_error = 0.00055874, vref_second_error = 5.8133e-05, vref_code_first_pct = 0.092912, vref_code_second_pct = 0.0096427, vref_code_error_pct = 0.092912, vdda_settled = 2.7, held_high = 1.8321e-06..0.10051, clear_ok = 1; vref_code_error_pct = 0.069813 (vref_cap=10p, vref_load=1t); vref_code_error_pct = 0.097574 (vref_cap=10p, vref_load=60k); vref_code_error_pct = 0.037764 (vref_cap=50p, vref_load=1t); vref_code_error_pct = 0.092912 (vref_cap=50p, vref_load=60k)
     - function_corners, clear_ok, function_vref_corners, vref_code_load
     -  
   * - ff_hot_wcs
     - power_up_code
     - error_pct = 0.00019252 (tap_word=15, vdd=3.6); error_pct = 0.00019953 (tap_word=31, vdd=3.6)
     - startup_code_load
     -  
   * - sf_cold
     - startup
     - vce_q1_peak_v = 0.7706, vce_q2_peak_v = 0.7202, vce_dummies_peak_v = 0.1455, vce_q13_peak_v = 1.0548, vce_q14_peak_v = 0.7441, vce_a1_peak_v = 0.7537, vce_b1_peak_v = 0.9158, vce_a2_peak_v = 0.7751, vce_b2_peak_v = 0.8739, vce_a3_peak_v = 0.7753, vce_b3_peak_v = 0.7426, vce_q3_peak_v = 0.7586, vbg_final = 0.99808, error_pct = 4e-05, vbg_ramp_end_v = 1.1148, pbias_ramp_end_mv = -7.412, vref_final = 0.59885, vref_error_pct = 0.07154, vref_overshoot_pct = 0, vce_max_v = 1.0548, idd_ua = 10.307
     - startup, npn_vce, vref_startup, vref_overshoot
     -  
   * - sf_cold
     - headroom
     - margin_mv = 138.33, vce_q2_v = 0.71461, vbg_settled_v = 0.99808
     - saturation_margin
     -  
   * - sf_cold
     - loop
     - walk_c = 0, vbg_op_v = 0.99808, pm_deg = 77.71, unity_khz = 3124.7, loop_dc_db = 100.4, ictat_pm_deg = 84.79, ictat_unity_khz = 1921.9, ictat_loop_dc_db = 121.35
     - phase_margin, ictat_phase_margin
     -  
   * - sf_cold
     - buffer
     - vbg_op_v = 0.99808, vref_op_v = 0.59885, pm_deg = 79.87, unity_khz = 32.094, gm_db = 20.97, first_stage_db = 112.49, load_regulation_mv = 0.0003, offset_mv = 0.0001
     - buffer_phase_margin, buffer_first_stage, buffer_load_regulation
     -  
   * - sf_cold
     - system
     - vbg_v = 0.99801, vbg_pin_side_v = 0.99806, vref_v = 0.59883, first_load_at = 0.0001275, second_load_at = 0.0002075, vref_first_end = 0.59801, vref_first_error = 0.00010536, vref_second_error = 5.9585e-05, vref_code_first_pct = 0.017618, vref_code_second_pct = 0.0099501, vref_code_error_pct = 0.017618, vdda_settled = 2.7, held_high = 7.2889e-07..0.055499, clear_ok = 1; vref_code_error_pct = 0.011282 (vref_cap=10p, vref_load=1t); vref_code_error_pct = 0.019552 (vref_cap=10p, vref_load=60k); vref_code_error_pct = 0.0016538 (vref_cap=50p, vref_load=1t); vref_code_error_pct = 0.017618 (vref_cap=50p, vref_load=60k)
     - function_corners, clear_ok, function_vref_corners, vref_code_load
     -  
   * - sf_cold
     - power_up_code
     - error_pct = 9.8254e-05 (tap_word=15, vdd=3.6); error_pct = 0.00015049 (tap_word=31, vdd=3.6)
     - startup_code_load
     -  
   * - fs_cold
     - startup
     - vce_q1_peak_v = 0.7719, vce_q2_peak_v = 0.7212, vce_dummies_peak_v = 0.1527, vce_q13_peak_v = 1.0671, vce_q14_peak_v = 0.7472, vce_a1_peak_v = 0.7539, vce_b1_peak_v = 0.9184, vce_a2_peak_v = 0.7756, vce_b2_peak_v = 0.8765, vce_a3_peak_v = 0.7759, vce_b3_peak_v = 0.7473, vce_q3_peak_v = 0.7524, vbg_final = 0.99773, error_pct = 4e-05, vbg_ramp_end_v = 1.1192, pbias_ramp_end_mv = -11.193, vref_final = 0.59864, vref_error_pct = 0.05878, vref_overshoot_pct = 0, vce_max_v = 1.0671, idd_ua = 10.262
     - startup, npn_vce, vref_startup, vref_overshoot
     -  
   * - fs_cold
     - headroom
     - margin_mv = 138.31, vce_q2_v = 0.71309, vbg_settled_v = 0.99773
     - saturation_margin
     -  
   * - fs_cold
     - loop
     - walk_c = 0, vbg_op_v = 0.99773, pm_deg = 78.12, unity_khz = 3141.5, loop_dc_db = 100.41, ictat_pm_deg = 84.81, ictat_unity_khz = 1932, ictat_loop_dc_db = 121.28
     - phase_margin, ictat_phase_margin
     -  
   * - fs_cold
     - buffer
     - vbg_op_v = 0.99773, vref_op_v = 0.59864, pm_deg = 80.18, unity_khz = 31.783, gm_db = 20.91, first_stage_db = 112.29, load_regulation_mv = 0.0003, offset_mv = 0.0001
     - buffer_phase_margin, buffer_first_stage, buffer_load_regulation
     -  
   * - fs_cold
     - system
     - vbg_v = 0.99767, vbg_pin_side_v = 0.9977, vref_v = 0.59862, first_load_at = 0.0001275, second_load_at = 0.0002075, vref_first_end = 0.5978, vref_first_error = 0.00011029, vref_second_error = 7.1345e-05, vref_code_first_pct = 0.01845, vref_code_second_pct = 0.011918, vref_code_error_pct = 0.01845, vdda_settled = 2.7, held_high = 7.0751e-07..0.051017, clear_ok = 1; vref_code_error_pct = 0.01191 (vref_cap=10p, vref_load=1t); vref_code_error_pct = 0.02041 (vref_cap=10p, vref_load=60k); vref_code_error_pct = 0.0018481 (vref_cap=50p, vref_load=1t); vref_code_error_pct = 0.01845 (vref_cap=50p, vref_load=60k)
     - function_corners, clear_ok, function_vref_corners, vref_code_load
     -  
   * - fs_cold
     - power_up_code
     - error_pct = 9.8288e-05 (tap_word=15, vdd=3.6); error_pct = 2.0072e-05 (tap_word=31, vdd=3.6)
     - startup_code_load
     -  
   * - sf_hot
     - startup
     - vce_q1_peak_v = 0.5397, vce_q2_peak_v = 0.4584, vce_dummies_peak_v = 0.2586, vce_q13_peak_v = 0.7863, vce_q14_peak_v = 0.5263, vce_a1_peak_v = 0.5186, vce_b1_peak_v = 0.767, vce_a2_peak_v = 0.5227, vce_b2_peak_v = 0.6749, vce_a3_peak_v = 0.5225, vce_b3_peak_v = 0.5307, vce_q3_peak_v = 0.5028, vbg_final = 0.99734, error_pct = 0.0001, vbg_ramp_end_v = 1.0958, pbias_ramp_end_mv = -6.031, vref_final = 0.59842, vref_error_pct = 0.13746, vref_overshoot_pct = 0.00012, vce_max_v = 0.7863, idd_ua = 16.059
     - startup, npn_vce, vref_startup, vref_overshoot
     -  
   * - sf_hot
     - headroom
     - margin_mv = 142.25, vce_q2_v = 0.45284, vbg_settled_v = 0.99734
     - saturation_margin
     -  
   * - sf_hot
     - loop
     - walk_c = 0, vbg_op_v = 0.99734, pm_deg = 77.05, unity_khz = 2881.2, loop_dc_db = 92.55, ictat_pm_deg = 83.78, ictat_unity_khz = 1719.5, ictat_loop_dc_db = 112.62
     - phase_margin, ictat_phase_margin
     -  
   * - sf_hot
     - buffer
     - vbg_op_v = 0.99734, vref_op_v = 0.59842, pm_deg = 82.09, unity_khz = 30.474, gm_db = 23.32, first_stage_db = 93.19, load_regulation_mv = 0.0018, offset_mv = 0.0158
     - buffer_phase_margin, buffer_first_stage, buffer_load_regulation
     -  
   * - sf_hot
     - system
     - vbg_v = 0.99727, vbg_pin_side_v = 0.99731, vref_v = 0.5984, first_load_at = 0.0001275, second_load_at = 0.0002075, vref_first_end = 0.59694, vref_first_error = 0.0001966, vref_second_error = 4.9487e-05, vref_code_first_pct = 0.032935, vref_code_second_pct = 0.0082698, vref_code_error_pct = 0.032935, vdda_settled = 3.6, held_high = 1.8073e-06..0.10388, clear_ok = 1; vref_code_error_pct = 0.021362 (vref_cap=10p, vref_load=1t); vref_code_error_pct = 0.036477 (vref_cap=10p, vref_load=60k); vref_code_error_pct = 0.0054464 (vref_cap=50p, vref_load=1t); vref_code_error_pct = 0.032935 (vref_cap=50p, vref_load=60k)
     - function_corners, clear_ok, function_vref_corners, vref_code_load
     -  
   * - sf_hot
     - power_up_code
     - error_pct = 9.6941e-05 (tap_word=15, vdd=3.6); error_pct = 9.046e-05 (tap_word=31, vdd=3.6)
     - startup_code_load
     -  
   * - fs_hot
     - startup
     - vce_q1_peak_v = 0.5375, vce_q2_peak_v = 0.4565, vce_dummies_peak_v = 0.259, vce_q13_peak_v = 0.7554, vce_q14_peak_v = 0.5239, vce_a1_peak_v = 0.5171, vce_b1_peak_v = 0.8666, vce_a2_peak_v = 0.5198, vce_b2_peak_v = 0.7666, vce_a3_peak_v = 0.5197, vce_b3_peak_v = 0.5359, vce_q3_peak_v = 0.4999, vbg_final = 0.99696, error_pct = 0.0001, vbg_ramp_end_v = 1.1019, pbias_ramp_end_mv = -6.325, vref_final = 0.59819, vref_error_pct = 0.14016, vref_overshoot_pct = 0, vce_max_v = 0.8666, idd_ua = 16.018
     - startup, npn_vce, vref_startup, vref_overshoot
     -  
   * - fs_hot
     - headroom
     - margin_mv = 137.16, vce_q2_v = 0.45061, vbg_settled_v = 0.99696
     - saturation_margin
     -  
   * - fs_hot
     - loop
     - walk_c = 0, vbg_op_v = 0.99696, pm_deg = 77.43, unity_khz = 2900.6, loop_dc_db = 92.53, ictat_pm_deg = 83.8, ictat_unity_khz = 1729.6, ictat_loop_dc_db = 112.34
     - phase_margin, ictat_phase_margin
     -  
   * - fs_hot
     - buffer
     - vbg_op_v = 0.99696, vref_op_v = 0.59819, pm_deg = 82.36, unity_khz = 30.179, gm_db = 23.23, first_stage_db = 90.26, load_regulation_mv = 0.0022, offset_mv = 0.0139
     - buffer_phase_margin, buffer_first_stage, buffer_load_regulation
     -  
   * - fs_hot
     - system
     - vbg_v = 0.9969, vbg_pin_side_v = 0.99694, vref_v = 0.59817, first_load_at = 0.0001275, second_load_at = 0.0002075, vref_first_end = 0.59672, vref_first_error = 0.00020432, vref_second_error = 6.2014e-05, vref_code_first_pct = 0.034241, vref_code_second_pct = 0.010367, vref_code_error_pct = 0.034241, vdda_settled = 3.6, held_high = 1.49e-06..0.097817, clear_ok = 1; vref_code_error_pct = 0.02241 (vref_cap=10p, vref_load=1t); vref_code_error_pct = 0.037807 (vref_cap=10p, vref_load=60k); vref_code_error_pct = 0.0059401 (vref_cap=50p, vref_load=1t); vref_code_error_pct = 0.034241 (vref_cap=50p, vref_load=60k)
     - function_corners, clear_ok, function_vref_corners, vref_code_load
     -  
   * - fs_hot
     - power_up_code
     - error_pct = 9.6975e-05 (tap_word=15, vdd=3.6); error_pct = 9.0493e-05 (tap_word=31, vdd=3.6)
     - startup_code_load
     -  

Misses
------

Every row was met at every crossing.
