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
     - vbg_final = 1.0065, vbg_high = 1.0065, vbg_low = 1.0065, vce_q1_peak_v = 0.81467, vce_q2_peak_v = 0.75856, vce_q13_peak_v = 1.1395, vce_q14_peak_v = 0.76196, vce_a1_peak_v = 0.76363, vce_a2_peak_v = 0.78237, vce_a3_peak_v = 0.78236, vce_b1_peak_v = 1.1903, vce_b2_peak_v = 1.1466, vce_b3_peak_v = 0.80271, vce_q3_peak_v = 0.77924, idd_avg = -7.9253e-06, error_pct = 0, vce_max_v = 1.1903, idd_ua = 7.9253
     - startup, npn_vce
     -  
   * - ss_cold_high
     - headroom
     - margin_mv = 115.04, vce_q2_v = 0.75149, vbg_settled_v = 1.0065
     - saturation_margin
     -  
   * - ss_cold_high
     - loop
     - vbg_op_v = 1.0065, pm_deg = 110.12, unity_khz = 2339.4, loop_dc_db = 102.78, ictat_pm_deg = 84.91, ictat_unity_khz = 1594.8, ictat_loop_dc_db = 121.04
     - phase_margin, ictat_phase_margin
     -  
   * - ss_cold_high
     - system
     - vbg_v = 1.0064, vbg_pin_side_v = 1.0064, vdda_settled = 3.6, held_high = 8.6849e-07..0.0047867, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - ff_hot_low
     - startup
     - vbg_final = 0.99217, vbg_high = 0.99217, vbg_low = 0.99217, vce_q1_peak_v = 0.57328, vce_q2_peak_v = 0.49617, vce_q13_peak_v = 0.72678, vce_q14_peak_v = 0.50526, vce_a1_peak_v = 0.50583, vce_a2_peak_v = 0.50401, vce_a3_peak_v = 0.50193, vce_b1_peak_v = 0.71578, vce_b2_peak_v = 0.63974, vce_b3_peak_v = 0.56, vce_q3_peak_v = 0.51829, idd_avg = -1.4337e-05, error_pct = 0, vce_max_v = 0.72678, idd_ua = 14.337
     - startup, npn_vce
     -  
   * - ff_hot_low
     - headroom
     - margin_mv = 114.78, vce_q2_v = 0.49272, vbg_settled_v = 0.99217
     - saturation_margin
     -  
   * - ff_hot_low
     - loop
     - vbg_op_v = 0.99217, pm_deg = 106.05, unity_khz = 3491.4, loop_dc_db = 93.56, ictat_pm_deg = 84, ictat_unity_khz = 2118.8, ictat_loop_dc_db = 113.05
     - phase_margin, ictat_phase_margin
     -  
   * - ff_hot_low
     - system
     - vbg_v = 0.99207, vbg_pin_side_v = 0.99214, vdda_settled = 2.7, held_high = 1.8321e-06..0.0052767, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - ss_cold_bcs
     - startup
     - vbg_final = 0.9953, vbg_high = 0.9953, vbg_low = 0.9953, vce_q1_peak_v = 0.80676, vce_q2_peak_v = 0.75108, vce_q13_peak_v = 1.1735, vce_q14_peak_v = 0.75381, vce_a1_peak_v = 0.75664, vce_a2_peak_v = 0.77866, vce_a3_peak_v = 0.77871, vce_b1_peak_v = 0.93979, vce_b2_peak_v = 0.89738, vce_b3_peak_v = 0.78349, vce_q3_peak_v = 0.77135, idd_avg = -9.475e-06, error_pct = 0, vce_max_v = 1.1735, idd_ua = 9.475
     - startup, npn_vce
     -  
   * - ss_cold_bcs
     - headroom
     - margin_mv = 112.76, vce_q2_v = 0.74334, vbg_settled_v = 0.9953
     - saturation_margin
     -  
   * - ss_cold_bcs
     - loop
     - vbg_op_v = 0.9953, pm_deg = 108.79, unity_khz = 3775.2, loop_dc_db = 101.48, ictat_pm_deg = 84.74, ictat_unity_khz = 2353.7, ictat_loop_dc_db = 121.51
     - phase_margin, ictat_phase_margin
     -  
   * - ss_cold_bcs
     - system
     - vbg_v = 0.99522, vbg_pin_side_v = 0.99526, vdda_settled = 2.7, held_high = 7.5694e-07..0.0037134, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - ff_hot_wcs
     - startup
     - vbg_final = 1.0071, vbg_high = 1.0071, vbg_low = 1.0071, vce_q1_peak_v = 0.58089, vce_q2_peak_v = 0.5008, vce_q13_peak_v = 0.74155, vce_q14_peak_v = 0.52686, vce_a1_peak_v = 0.52262, vce_a2_peak_v = 0.52203, vce_a3_peak_v = 0.52174, vce_b1_peak_v = 0.74163, vce_b2_peak_v = 0.66394, vce_b3_peak_v = 0.57635, vce_q3_peak_v = 0.54628, idd_avg = -1.1381e-05, error_pct = 0, vce_max_v = 0.74163, idd_ua = 11.381
     - startup, npn_vce
     -  
   * - ff_hot_wcs
     - headroom
     - margin_mv = 102.36, vce_q2_v = 0.49535, vbg_settled_v = 1.0071
     - saturation_margin
     -  
   * - ff_hot_wcs
     - loop
     - vbg_op_v = 1.0071, pm_deg = 107.29, unity_khz = 2179.6, loop_dc_db = 93.84, ictat_pm_deg = 83.86, ictat_unity_khz = 1426.2, ictat_loop_dc_db = 113.05
     - phase_margin, ictat_phase_margin
     -  
   * - ff_hot_wcs
     - system
     - vbg_v = 1.0069, vbg_pin_side_v = 1.007, vdda_settled = 2.7, held_high = 1.8321e-06..0.0056253, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - sf_cold
     - startup
     - vbg_final = 1.0003, vbg_high = 1.0003, vbg_low = 1.0003, vce_q1_peak_v = 0.80556, vce_q2_peak_v = 0.75103, vce_q13_peak_v = 1.1733, vce_q14_peak_v = 0.75761, vce_a1_peak_v = 0.75931, vce_a2_peak_v = 0.78424, vce_a3_peak_v = 0.78431, vce_b1_peak_v = 0.96872, vce_b2_peak_v = 0.92545, vce_b3_peak_v = 0.77998, vce_q3_peak_v = 0.77512, idd_avg = -8.3555e-06, error_pct = 0, vce_max_v = 1.1733, idd_ua = 8.3555
     - startup, npn_vce
     -  
   * - sf_cold
     - headroom
     - margin_mv = 114.2, vce_q2_v = 0.74284, vbg_settled_v = 1.0003
     - saturation_margin
     -  
   * - sf_cold
     - loop
     - vbg_op_v = 1.0003, pm_deg = 109.6, unity_khz = 2950, loop_dc_db = 101.97, ictat_pm_deg = 84.78, ictat_unity_khz = 1922.6, ictat_loop_dc_db = 121.35
     - phase_margin, ictat_phase_margin
     -  
   * - sf_cold
     - system
     - vbg_v = 1.0002, vbg_pin_side_v = 1.0003, vdda_settled = 2.7, held_high = 7.2892e-07..0.0037281, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - fs_cold
     - startup
     - vbg_final = 0.99948, vbg_high = 0.99948, vbg_low = 0.99948, vce_q1_peak_v = 0.79589, vce_q2_peak_v = 0.74515, vce_q13_peak_v = 1.0603, vce_q14_peak_v = 0.74283, vce_a1_peak_v = 0.7554, vce_a2_peak_v = 0.76692, vce_a3_peak_v = 0.76709, vce_b1_peak_v = 1.016, vce_b2_peak_v = 0.97303, vce_b3_peak_v = 0.77472, vce_q3_peak_v = 0.75573, idd_avg = -8.3205e-06, error_pct = 0, vce_max_v = 1.0603, idd_ua = 8.3205
     - startup, npn_vce
     -  
   * - fs_cold
     - headroom
     - margin_mv = 114.08, vce_q2_v = 0.74131, vbg_settled_v = 0.99948
     - saturation_margin
     -  
   * - fs_cold
     - loop
     - vbg_op_v = 0.99948, pm_deg = 109.36, unity_khz = 2971.3, loop_dc_db = 102, ictat_pm_deg = 84.81, ictat_unity_khz = 1932.7, ictat_loop_dc_db = 121.29
     - phase_margin, ictat_phase_margin
     -  
   * - fs_cold
     - system
     - vbg_v = 0.9994, vbg_pin_side_v = 0.99944, vdda_settled = 2.7, held_high = 7.0754e-07..0.0045521, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - sf_hot
     - startup
     - vbg_final = 1.0003, vbg_high = 1.0003, vbg_low = 1.0003, vce_q1_peak_v = 0.59321, vce_q2_peak_v = 0.50894, vce_q13_peak_v = 0.78575, vce_q14_peak_v = 0.52541, vce_a1_peak_v = 0.52065, vce_a2_peak_v = 0.52155, vce_a3_peak_v = 0.52146, vce_b1_peak_v = 0.77473, vce_b2_peak_v = 0.69759, vce_b3_peak_v = 0.58584, vce_q3_peak_v = 0.54381, idd_avg = -1.2965e-05, error_pct = 0, vce_max_v = 0.78575, idd_ua = 12.965
     - startup, npn_vce
     -  
   * - sf_hot
     - headroom
     - margin_mv = 142.16, vce_q2_v = 0.50221, vbg_settled_v = 1.0003
     - saturation_margin
     -  
   * - sf_hot
     - loop
     - failed: the command of bench loop exited with 1: loop bench failed: loop_ac: Error: The operating point could not be simulated successfully. (see /work/main/build/crossings/spec/loop/sf_hot/loop_ac.log); see build/crossings/spec/loop/sf_hot/command.log
     -  
     - phase_margin, ictat_phase_margin
   * - sf_hot
     - system
     - vbg_v = 1.0003, vbg_pin_side_v = 1.0003, vdda_settled = 3.6, held_high = 1.8074e-06..0.0059559, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - fs_hot
     - startup
     - vbg_final = 0.99949, vbg_high = 0.99949, vbg_low = 0.99949, vce_q1_peak_v = 0.59532, vce_q2_peak_v = 0.50747, vce_q13_peak_v = 0.76097, vce_q14_peak_v = 0.52414, vce_a1_peak_v = 0.52074, vce_a2_peak_v = 0.52002, vce_a3_peak_v = 0.51994, vce_b1_peak_v = 0.78317, vce_b2_peak_v = 0.70611, vce_b3_peak_v = 0.59324, vce_q3_peak_v = 0.54486, idd_avg = -1.2933e-05, error_pct = 0, vce_max_v = 0.78317, idd_ua = 12.933
     - startup, npn_vce
     -  
   * - fs_hot
     - headroom
     - margin_mv = 137.07, vce_q2_v = 0.49999, vbg_settled_v = 0.99949
     - saturation_margin
     -  
   * - fs_hot
     - loop
     - failed: the command of bench loop exited with 1: loop bench failed: loop_ac: Error: The operating point could not be simulated successfully. (see /work/main/build/crossings/spec/loop/fs_hot/loop_ac.log); see build/crossings/spec/loop/fs_hot/command.log
     -  
     - phase_margin, ictat_phase_margin
   * - fs_hot
     - system
     - vbg_v = 0.99941, vbg_pin_side_v = 0.99945, vdda_settled = 3.6, held_high = 1.4901e-06..0.0059338, clear_ok = 1
     - function_corners, clear_ok
     -  

Misses
------

Every row that missed or was not measured at a crossing is listed below.

- sf_hot, loop: phase_margin not measured, because the run failed
- sf_hot, loop: ictat_phase_margin not measured, because the run failed
- fs_hot, loop: phase_margin not measured, because the run failed
- fs_hot, loop: ictat_phase_margin not measured, because the run failed
