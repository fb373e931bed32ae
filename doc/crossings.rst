Crossing corners
================

The three sign-off corners tie slow MOS to cold, low vdda and worst-case passives, and fast MOS to hot, high vdda and best-case passives. The crossing corners below combine the ranges of the specification in the ways those three leave out. The corners count as closed only after the start-up, headroom, loop and system benches have run once at every crossing. These runs are made outside CI, on the extracted netlist of the drawn core and the schematic netlists of the other five cells. This page is written by crossings/report.py, which ``make crossings`` runs.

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

Results
-------

The figures come from the extracted core and the schematics of the other cells. They were printed by ``signoff sim crossings/hemcurve.toml startup headroom loop system --corner ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs,sf_cold,fs_cold,sf_hot,fs_hot -j 6 --out build/crossings``, which ``make crossings`` runs from the root of the repository. A run that failed is listed with the message of signoff, and its rows count as missed.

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
     - vce_q1_peak_v = 0.7837, vce_q2_peak_v = 0.7327, vce_dummies_peak_v = 0.1415, vce_q13_peak_v = 1.1238, vce_q14_peak_v = 0.7615, vce_a1_peak_v = 0.7618, vce_b1_peak_v = 1.0712, vce_a2_peak_v = 0.7905, vce_b2_peak_v = 1.029, vce_a3_peak_v = 0.7906, vce_b3_peak_v = 0.7739, vce_q3_peak_v = 0.7636, vbg_final = 1.0062, error_pct = 0, vce_max_v = 1.1238, idd_ua = 7.9948
     - startup, npn_vce
     -  
   * - ss_cold_high
     - headroom
     - margin_mv = 139.1, vce_q2_v = 0.72322, vbg_settled_v = 1.0062
     - saturation_margin
     -  
   * - ss_cold_high
     - loop
     - walk_c = 0, vbg_op_v = 1.0062, pm_deg = 79.62, unity_khz = 2533.9, loop_dc_db = 101.07, ictat_pm_deg = 84.92, ictat_unity_khz = 1594, ictat_loop_dc_db = 121.04
     - phase_margin, ictat_phase_margin
     -  
   * - ss_cold_high
     - system
     - vbg_v = 1.0062, vbg_pin_side_v = 1.0062, vdda_settled = 3.6, held_high = 8.6849e-07..0.0043265, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - ff_hot_low
     - startup
     - vce_q1_peak_v = 0.5201, vce_q2_peak_v = 0.4447, vce_dummies_peak_v = 0.2198, vce_q13_peak_v = 0.7314, vce_q14_peak_v = 0.5064, vce_a1_peak_v = 0.5044, vce_b1_peak_v = 0.7697, vce_a2_peak_v = 0.503, vce_b2_peak_v = 0.6783, vce_a3_peak_v = 0.5029, vce_b3_peak_v = 0.5063, vce_q3_peak_v = 0.4865, vbg_final = 0.99308, error_pct = 0, vce_max_v = 0.7697, idd_ua = 14.386
     - startup, npn_vce
     -  
   * - ff_hot_low
     - headroom
     - margin_mv = 116.08, vce_q2_v = 0.44335, vbg_settled_v = 0.99308
     - saturation_margin
     -  
   * - ff_hot_low
     - loop
     - walk_c = 0, vbg_op_v = 0.99308, pm_deg = 72.66, unity_khz = 3609.1, loop_dc_db = 91.53, ictat_pm_deg = 83.98, ictat_unity_khz = 2128, ictat_loop_dc_db = 113.07
     - phase_margin, ictat_phase_margin
     -  
   * - ff_hot_low
     - system
     - vbg_v = 0.99298, vbg_pin_side_v = 0.99305, vdda_settled = 2.7, held_high = 1.8321e-06..0.0049416, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - ss_cold_bcs
     - startup
     - vce_q1_peak_v = 0.7714, vce_q2_peak_v = 0.7203, vce_dummies_peak_v = 0.1485, vce_q13_peak_v = 1.0627, vce_q14_peak_v = 0.7399, vce_a1_peak_v = 0.7514, vce_b1_peak_v = 0.8921, vce_a2_peak_v = 0.7685, vce_b2_peak_v = 0.8511, vce_a3_peak_v = 0.7683, vce_b3_peak_v = 0.7397, vce_q3_peak_v = 0.7437, vbg_final = 0.9951, error_pct = 0, vce_max_v = 1.0627, idd_ua = 9.5677
     - startup, npn_vce
     -  
   * - ss_cold_bcs
     - headroom
     - margin_mv = 136.84, vce_q2_v = 0.71511, vbg_settled_v = 0.9951
     - saturation_margin
     -  
   * - ss_cold_bcs
     - loop
     - walk_c = 0, vbg_op_v = 0.9951, pm_deg = 71.87, unity_khz = 3812.9, loop_dc_db = 100.1, ictat_pm_deg = 84.74, ictat_unity_khz = 2353, ictat_loop_dc_db = 121.51
     - phase_margin, ictat_phase_margin
     -  
   * - ss_cold_bcs
     - system
     - vbg_v = 0.99503, vbg_pin_side_v = 0.99507, vdda_settled = 2.7, held_high = 7.5691e-07..0.0034669, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - ff_hot_wcs
     - startup
     - vce_q1_peak_v = 0.5285, vce_q2_peak_v = 0.4497, vce_dummies_peak_v = 0.228, vce_q13_peak_v = 0.7359, vce_q14_peak_v = 0.5262, vce_a1_peak_v = 0.519, vce_b1_peak_v = 0.7455, vce_a2_peak_v = 0.5217, vce_b2_peak_v = 0.6586, vce_a3_peak_v = 0.5215, vce_b3_peak_v = 0.5204, vce_q3_peak_v = 0.4998, vbg_final = 1.0081, error_pct = 0, vce_max_v = 0.7455, idd_ua = 11.43
     - startup, npn_vce
     -  
   * - ff_hot_wcs
     - headroom
     - margin_mv = 100.75, vce_q2_v = 0.44598, vbg_settled_v = 1.0081
     - saturation_margin
     -  
   * - ff_hot_wcs
     - loop
     - walk_c = 0, vbg_op_v = 1.0081, pm_deg = 79.64, unity_khz = 2412.3, loop_dc_db = 91.42, ictat_pm_deg = 83.83, ictat_unity_khz = 1433.6, ictat_loop_dc_db = 113.06
     - phase_margin, ictat_phase_margin
     -  
   * - ff_hot_wcs
     - system
     - vbg_v = 1.008, vbg_pin_side_v = 1.008, vdda_settled = 2.7, held_high = 1.8321e-06..0.0053305, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - sf_cold
     - startup
     - vce_q1_peak_v = 0.7695, vce_q2_peak_v = 0.7193, vce_dummies_peak_v = 0.1375, vce_q13_peak_v = 1.0486, vce_q14_peak_v = 0.7421, vce_a1_peak_v = 0.7534, vce_b1_peak_v = 0.9239, vce_a2_peak_v = 0.7756, vce_b2_peak_v = 0.8821, vce_a3_peak_v = 0.7759, vce_b3_peak_v = 0.7389, vce_q3_peak_v = 0.7558, vbg_final = 1.0003, error_pct = 0, vce_max_v = 1.0486, idd_ua = 8.4305
     - startup, npn_vce
     -  
   * - sf_cold
     - headroom
     - margin_mv = 138.32, vce_q2_v = 0.71461, vbg_settled_v = 1.0003
     - saturation_margin
     -  
   * - sf_cold
     - loop
     - walk_c = 0, vbg_op_v = 1.0003, pm_deg = 76.04, unity_khz = 3105.7, loop_dc_db = 100.44, ictat_pm_deg = 84.79, ictat_unity_khz = 1921.8, ictat_loop_dc_db = 121.35
     - phase_margin, ictat_phase_margin
     -  
   * - sf_cold
     - system
     - vbg_v = 1.0003, vbg_pin_side_v = 1.0003, vdda_settled = 2.7, held_high = 7.2892e-07..0.0036438, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - fs_cold
     - startup
     - vce_q1_peak_v = 0.7709, vce_q2_peak_v = 0.7202, vce_dummies_peak_v = 0.1455, vce_q13_peak_v = 1.063, vce_q14_peak_v = 0.7452, vce_a1_peak_v = 0.7533, vce_b1_peak_v = 0.9259, vce_a2_peak_v = 0.7758, vce_b2_peak_v = 0.8841, vce_a3_peak_v = 0.7762, vce_b3_peak_v = 0.7438, vce_q3_peak_v = 0.7463, vbg_final = 0.99997, error_pct = 0, vce_max_v = 1.063, idd_ua = 8.3863
     - startup, npn_vce
     -  
   * - fs_cold
     - headroom
     - margin_mv = 138.31, vce_q2_v = 0.71309, vbg_settled_v = 0.99997
     - saturation_margin
     -  
   * - fs_cold
     - loop
     - walk_c = 0, vbg_op_v = 0.99997, pm_deg = 76.46, unity_khz = 3122, loop_dc_db = 100.45, ictat_pm_deg = 84.81, ictat_unity_khz = 1932, ictat_loop_dc_db = 121.29
     - phase_margin, ictat_phase_margin
     -  
   * - fs_cold
     - system
     - vbg_v = 0.99991, vbg_pin_side_v = 0.99995, vdda_settled = 2.7, held_high = 7.0751e-07..0.0034581, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - sf_hot
     - startup
     - vce_q1_peak_v = 0.5342, vce_q2_peak_v = 0.4568, vce_dummies_peak_v = 0.2534, vce_q13_peak_v = 0.7831, vce_q14_peak_v = 0.5262, vce_a1_peak_v = 0.5181, vce_b1_peak_v = 0.8428, vce_a2_peak_v = 0.5227, vce_b2_peak_v = 0.7481, vce_a3_peak_v = 0.5225, vce_b3_peak_v = 0.5275, vce_q3_peak_v = 0.4959, vbg_final = 1.0006, error_pct = 0, vce_max_v = 0.8428, idd_ua = 13.029
     - startup, npn_vce
     -  
   * - sf_hot
     - headroom
     - margin_mv = 142.25, vce_q2_v = 0.45283, vbg_settled_v = 1.0006
     - saturation_margin
     -  
   * - sf_hot
     - loop
     - walk_c = 0, vbg_op_v = 1.0006, pm_deg = 75.91, unity_khz = 2893.2, loop_dc_db = 92.58, ictat_pm_deg = 83.78, ictat_unity_khz = 1719.5, ictat_loop_dc_db = 112.62
     - phase_margin, ictat_phase_margin
     -  
   * - sf_hot
     - system
     - vbg_v = 1.0005, vbg_pin_side_v = 1.0006, vdda_settled = 3.6, held_high = 1.8074e-06..0.006015, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - fs_hot
     - startup
     - vce_q1_peak_v = 0.5326, vce_q2_peak_v = 0.4546, vce_dummies_peak_v = 0.2574, vce_q13_peak_v = 0.7504, vce_q14_peak_v = 0.5233, vce_a1_peak_v = 0.5164, vce_b1_peak_v = 0.9405, vce_a2_peak_v = 0.5193, vce_b2_peak_v = 0.8398, vce_a3_peak_v = 0.5192, vce_b3_peak_v = 0.5322, vce_q3_peak_v = 0.4932, vbg_final = 1.0002, error_pct = 0, vce_max_v = 0.9405, idd_ua = 12.988
     - startup, npn_vce
     -  
   * - fs_hot
     - headroom
     - margin_mv = 137.16, vce_q2_v = 0.45061, vbg_settled_v = 1.0002
     - saturation_margin
     -  
   * - fs_hot
     - loop
     - walk_c = 0, vbg_op_v = 1.0002, pm_deg = 76.3, unity_khz = 2912.8, loop_dc_db = 92.56, ictat_pm_deg = 83.8, ictat_unity_khz = 1729.6, ictat_loop_dc_db = 112.34
     - phase_margin, ictat_phase_margin
     -  
   * - fs_hot
     - system
     - vbg_v = 1.0001, vbg_pin_side_v = 1.0002, vdda_settled = 3.6, held_high = 1.4901e-06..0.0057513, clear_ok = 1
     - function_corners, clear_ok
     -  

Misses
------

Every row was met at every crossing.
