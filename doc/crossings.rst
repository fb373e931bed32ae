Crossing corners
================

The three sign-off corners tie slow MOS to cold, low vdda and worst-case passives, and fast MOS to hot, high vdda and best-case passives. The crossing corners below combine the ranges of the specification in the ways those three leave out. The corners count as closed only after the start-up, headroom, loop and system benches have run once at every crossing. These runs are made outside CI, on the schematic netlists of the five cells. This page is written by crossings/report.py, which ``make crossings`` runs.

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

The figures come from the schematic. They were printed by ``signoff sim crossings/hemcurve.toml startup headroom loop system --corner ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs,sf_cold,fs_cold,sf_hot,fs_hot -j 2 --out build/crossings``, which ``make crossings`` runs from the root of the repository. A run that failed is listed with the message of signoff, and its rows count as missed.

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
     - vbg_final = 1.0065, vbg_high = 1.0065, vbg_low = 1.0065, vce_q1_peak_v = 0.80323, vce_q2_peak_v = 0.75697, vce_q13_peak_v = 1.1462, vce_q14_peak_v = 0.76336, vce_a1_peak_v = 0.76321, vce_a2_peak_v = 0.78983, vce_a3_peak_v = 0.78981, vce_b1_peak_v = 1.225, vce_b2_peak_v = 1.1813, vce_b3_peak_v = 0.78425, vce_q3_peak_v = 0.77987, idd_avg = -7.9058e-06, error_pct = 0, vce_max_v = 1.225, idd_ua = 7.9058
     - startup, npn_vce
     -  
   * - ss_cold_high
     - headroom
     - margin_mv = 115.04, vce_q2_v = 0.75119, vbg_settled_v = 1.0065
     - saturation_margin
     -  
   * - ss_cold_high
     - loop
     - vbg_op_v = 1.0065, pm_deg = 111.46, unity_khz = 2399.2, loop_dc_db = 102.66, ictat_pm_deg = 84.92, ictat_unity_khz = 1595, ictat_loop_dc_db = 120.97
     - phase_margin, ictat_phase_margin
     -  
   * - ss_cold_high
     - system
     - vbg_v = 1.0064, vbg_pin_side_v = 1.0064, vdda_settled = 3.6, held_high = 8.6849e-07..0.0049246, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - ff_hot_low
     - startup
     - vbg_final = 0.99217, vbg_high = 0.99217, vbg_low = 0.99217, vce_q1_peak_v = 0.57163, vce_q2_peak_v = 0.49582, vce_q13_peak_v = 0.7145, vce_q14_peak_v = 0.50615, vce_a1_peak_v = 0.5066, vce_a2_peak_v = 0.50433, vce_a3_peak_v = 0.50405, vce_b1_peak_v = 0.71666, vce_b2_peak_v = 0.64055, vce_b3_peak_v = 0.55707, vce_q3_peak_v = 0.5173, idd_avg = -1.4298e-05, error_pct = 0, vce_max_v = 0.71666, idd_ua = 14.298
     - startup, npn_vce
     -  
   * - ff_hot_low
     - headroom
     - margin_mv = 122.06, vce_q2_v = 0.49266, vbg_settled_v = 0.99217
     - saturation_margin
     -  
   * - ff_hot_low
     - loop
     - vbg_op_v = 0.99217, pm_deg = 107.26, unity_khz = 3577, loop_dc_db = 93.54, ictat_pm_deg = 84.01, ictat_unity_khz = 2119.4, ictat_loop_dc_db = 113.04
     - phase_margin, ictat_phase_margin
     -  
   * - ff_hot_low
     - system
     - vbg_v = 0.99207, vbg_pin_side_v = 0.99214, vdda_settled = 2.7, held_high = 1.8321e-06..0.0053631, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - ss_cold_bcs
     - startup
     - vbg_final = 0.9953, vbg_high = 0.9953, vbg_low = 0.9953, vce_q1_peak_v = 0.80104, vce_q2_peak_v = 0.74647, vce_q13_peak_v = 1.1732, vce_q14_peak_v = 0.75637, vce_a1_peak_v = 0.7564, vce_a2_peak_v = 0.78381, vce_a3_peak_v = 0.78385, vce_b1_peak_v = 0.96929, vce_b2_peak_v = 0.9271, vce_b3_peak_v = 0.77123, vce_q3_peak_v = 0.77188, idd_avg = -9.4514e-06, error_pct = 0, vce_max_v = 1.1732, idd_ua = 9.4514
     - startup, npn_vce
     -  
   * - ss_cold_bcs
     - headroom
     - margin_mv = 112.76, vce_q2_v = 0.74314, vbg_settled_v = 0.9953
     - saturation_margin
     -  
   * - ss_cold_bcs
     - loop
     - vbg_op_v = 0.9953, pm_deg = 109.76, unity_khz = 3852.4, loop_dc_db = 101.28, ictat_pm_deg = 84.75, ictat_unity_khz = 2354.9, ictat_loop_dc_db = 121.36
     - phase_margin, ictat_phase_margin
     -  
   * - ss_cold_bcs
     - system
     - vbg_v = 0.99522, vbg_pin_side_v = 0.99526, vdda_settled = 2.7, held_high = 7.5694e-07..0.0044453, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - ff_hot_wcs
     - startup
     - vbg_final = 1.0071, vbg_high = 1.0071, vbg_low = 1.0071, vce_q1_peak_v = 0.57762, vce_q2_peak_v = 0.49917, vce_q13_peak_v = 0.72282, vce_q14_peak_v = 0.526, vce_a1_peak_v = 0.52088, vce_a2_peak_v = 0.52285, vce_a3_peak_v = 0.52261, vce_b1_peak_v = 0.7445, vce_b2_peak_v = 0.66675, vce_b3_peak_v = 0.57093, vce_q3_peak_v = 0.54338, idd_avg = -1.1349e-05, error_pct = 0, vce_max_v = 0.7445, idd_ua = 11.349
     - startup, npn_vce
     -  
   * - ff_hot_wcs
     - headroom
     - margin_mv = 31.691, vce_q2_v = 0.49504, vbg_settled_v = 1.0071
     -  
     - saturation_margin (margin_mv = 31.691)
   * - ff_hot_wcs
     - loop
     - vbg_op_v = 1.0071, pm_deg = 109.1, unity_khz = 2246.1, loop_dc_db = 93.69, ictat_pm_deg = 83.87, ictat_unity_khz = 1426.5, ictat_loop_dc_db = 112.96
     - phase_margin, ictat_phase_margin
     -  
   * - ff_hot_wcs
     - system
     - vbg_v = 1.0069, vbg_pin_side_v = 1.007, vdda_settled = 2.7, held_high = 1.8321e-06..0.0059001, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - sf_cold
     - startup
     - vbg_final = 1.0003, vbg_high = 1.0003, vbg_low = 1.0003, vce_q1_peak_v = 0.80167, vce_q2_peak_v = 0.74606, vce_q13_peak_v = 1.1679, vce_q14_peak_v = 0.75894, vce_a1_peak_v = 0.75891, vce_a2_peak_v = 0.78908, vce_a3_peak_v = 0.78912, vce_b1_peak_v = 1.0057, vce_b2_peak_v = 0.96265, vce_b3_peak_v = 0.77065, vce_q3_peak_v = 0.77397, idd_avg = -8.3341e-06, error_pct = 0, vce_max_v = 1.1679, idd_ua = 8.3341
     - startup, npn_vce
     -  
   * - sf_cold
     - headroom
     - margin_mv = 114.2, vce_q2_v = 0.74252, vbg_settled_v = 1.0003
     - saturation_margin
     -  
   * - sf_cold
     - loop
     - vbg_op_v = 1.0003, pm_deg = 110.72, unity_khz = 3017.8, loop_dc_db = 101.76, ictat_pm_deg = 84.79, ictat_unity_khz = 1923.2, ictat_loop_dc_db = 121.22
     - phase_margin, ictat_phase_margin
     -  
   * - sf_cold
     - system
     - vbg_v = 1.0002, vbg_pin_side_v = 1.0003, vdda_settled = 2.7, held_high = 7.2892e-07..0.0044055, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - fs_cold
     - startup
     - vbg_final = 0.99948, vbg_high = 0.99948, vbg_low = 0.99948, vce_q1_peak_v = 0.79349, vce_q2_peak_v = 0.74344, vce_q13_peak_v = 1.0511, vce_q14_peak_v = 0.73774, vce_a1_peak_v = 0.75481, vce_a2_peak_v = 0.77136, vce_a3_peak_v = 0.7715, vce_b1_peak_v = 1.0294, vce_b2_peak_v = 0.9865, vce_b3_peak_v = 0.76505, vce_q3_peak_v = 0.74888, idd_avg = -8.2992e-06, error_pct = 0, vce_max_v = 1.0511, idd_ua = 8.2992
     - startup, npn_vce
     -  
   * - fs_cold
     - headroom
     - margin_mv = 114.08, vce_q2_v = 0.74098, vbg_settled_v = 0.99948
     - saturation_margin
     -  
   * - fs_cold
     - loop
     - vbg_op_v = 0.99948, pm_deg = 110.49, unity_khz = 3039.9, loop_dc_db = 101.82, ictat_pm_deg = 84.81, ictat_unity_khz = 1933.5, ictat_loop_dc_db = 121.17
     - phase_margin, ictat_phase_margin
     -  
   * - fs_cold
     - system
     - vbg_v = 0.9994, vbg_pin_side_v = 0.99944, vdda_settled = 2.7, held_high = 7.0754e-07..0.0047486, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - sf_hot
     - startup
     - vbg_final = 1.0003, vbg_high = 1.0003, vbg_low = 1.0003, vce_q1_peak_v = 0.58063, vce_q2_peak_v = 0.50743, vce_q13_peak_v = 0.77358, vce_q14_peak_v = 0.52608, vce_a1_peak_v = 0.51887, vce_a2_peak_v = 0.52284, vce_a3_peak_v = 0.52277, vce_b1_peak_v = 0.78082, vce_b2_peak_v = 0.70361, vce_b3_peak_v = 0.56874, vce_q3_peak_v = 0.54234, idd_avg = -1.293e-05, error_pct = 0, vce_max_v = 0.78082, idd_ua = 12.93
     - startup, npn_vce
     -  
   * - sf_hot
     - headroom
     - margin_mv = 110.21, vce_q2_v = 0.50207, vbg_settled_v = 1.0003
     - saturation_margin
     -  
   * - sf_hot
     - loop
     - failed: the command of bench loop exited with 1: loop bench failed: loop_ac: Error: The operating point could not be simulated successfully. (see /work/main/build/crossings/spec/loop/sf_hot/loop_ac.log); see build/crossings/spec/loop/sf_hot/command.log
     -  
     - phase_margin, ictat_phase_margin
   * - sf_hot
     - system
     - vbg_v = 1.0003, vbg_pin_side_v = 1.0003, vdda_settled = 3.6, held_high = 1.8074e-06..0.0061482, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - fs_hot
     - startup
     - vbg_final = 0.99949, vbg_high = 0.99949, vbg_low = 0.99949, vce_q1_peak_v = 0.58068, vce_q2_peak_v = 0.50494, vce_q13_peak_v = 0.74704, vce_q14_peak_v = 0.52495, vce_a1_peak_v = 0.51951, vce_a2_peak_v = 0.52095, vce_a3_peak_v = 0.52085, vce_b1_peak_v = 0.79153, vce_b2_peak_v = 0.71437, vce_b3_peak_v = 0.57054, vce_q3_peak_v = 0.54197, idd_avg = -1.2898e-05, error_pct = 0, vce_max_v = 0.79154, idd_ua = 12.898
     - startup, npn_vce
     -  
   * - fs_hot
     - headroom
     - margin_mv = 121.6, vce_q2_v = 0.49985, vbg_settled_v = 0.99949
     - saturation_margin
     -  
   * - fs_hot
     - loop
     - failed: the command of bench loop exited with 1: loop bench failed: loop_ac: Error: The operating point could not be simulated successfully. (see /work/main/build/crossings/spec/loop/fs_hot/loop_ac.log); see build/crossings/spec/loop/fs_hot/command.log
     -  
     - phase_margin, ictat_phase_margin
   * - fs_hot
     - system
     - vbg_v = 0.99941, vbg_pin_side_v = 0.99945, vdda_settled = 3.6, held_high = 1.4901e-06..0.006181, clear_ok = 1
     - function_corners, clear_ok
     -  

Misses
------

Every row that missed or was not measured at a crossing is listed below.

- ff_hot_wcs, headroom: saturation_margin (margin_mv = 31.691)
- sf_hot, loop: phase_margin not measured, because the run failed
- sf_hot, loop: ictat_phase_margin not measured, because the run failed
- fs_hot, loop: phase_margin not measured, because the run failed
- fs_hot, loop: ictat_phase_margin not measured, because the run failed
