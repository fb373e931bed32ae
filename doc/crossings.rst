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
     - vbg_final = 1.0077, vbg_high = 1.0077, vbg_low = 1.0077, vce_q1_peak_v = 0.80124, vce_q2_peak_v = 0.75681, vce_q13_peak_v = 1.1618, vce_a1_peak_v = 0.76261, vce_a2_peak_v = 0.78508, vce_a3_peak_v = 0.78511, vce_b1_peak_v = 1.2673, vce_b2_peak_v = 1.2233, vce_b3_peak_v = 0.7796, vce_q3_peak_v = 0.773, idd_avg = -7.9214e-06, error_pct = 0, vce_max_v = 1.2673, idd_ua = 7.9214
     - startup, npn_vce
     -  
   * - ss_cold_high
     - headroom
     - margin_mv = 114.01, vce_q2_v = 0.75128, vbg_settled_v = 1.0077
     - saturation_margin
     -  
   * - ss_cold_high
     - loop
     - vbg_op_v = 1.0077, pm_deg = 114.6, unity_khz = 2479.8, loop_dc_db = 102.52, ictat_pm_deg = 84.92, ictat_unity_khz = 1594.9, ictat_loop_dc_db = 120.87
     - phase_margin, ictat_phase_margin
     -  
   * - ss_cold_high
     - system
     - vbg_v = 1.0077, vbg_pin_side_v = 1.0077, vdda_settled = 3.6, held_high = 8.6849e-07..0.0050772, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - ff_hot_low
     - startup
     - vbg_final = 0.99271, vbg_high = 0.99271, vbg_low = 0.99271, vce_q1_peak_v = 0.57252, vce_q2_peak_v = 0.49534, vce_q13_peak_v = 0.69723, vce_a1_peak_v = 0.50549, vce_a2_peak_v = 0.50748, vce_a3_peak_v = 0.50748, vce_b1_peak_v = 0.71849, vce_b2_peak_v = 0.64216, vce_b3_peak_v = 0.55746, vce_q3_peak_v = 0.52497, idd_avg = -1.4361e-05, error_pct = 0, vce_max_v = 0.71849, idd_ua = 14.361
     - startup, npn_vce
     -  
   * - ff_hot_low
     - headroom
     - margin_mv = 130.47, vce_q2_v = 0.49226, vbg_settled_v = 0.99271
     - saturation_margin
     -  
   * - ff_hot_low
     - loop
     - vbg_op_v = 0.9927, pm_deg = 109.83, unity_khz = 3753.9, loop_dc_db = 93.18, ictat_pm_deg = 84.02, ictat_unity_khz = 2119.1, ictat_loop_dc_db = 112.76
     - phase_margin, ictat_phase_margin
     -  
   * - ff_hot_low
     - system
     - vbg_v = 0.9926, vbg_pin_side_v = 0.99267, vdda_settled = 2.7, held_high = 1.8321e-06..0.0053329, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - ss_cold_bcs
     - startup
     - vbg_final = 0.99657, vbg_high = 0.99657, vbg_low = 0.99657, vce_q1_peak_v = 0.79604, vce_q2_peak_v = 0.74556, vce_q13_peak_v = 1.1617, vce_a1_peak_v = 0.75543, vce_a2_peak_v = 0.7757, vce_a3_peak_v = 0.77577, vce_b1_peak_v = 0.99038, vce_b2_peak_v = 0.94793, vce_b3_peak_v = 0.76457, vce_q3_peak_v = 0.76149, idd_avg = -9.4674e-06, error_pct = 0, vce_max_v = 1.1617, idd_ua = 9.4674
     - startup, npn_vce
     -  
   * - ss_cold_bcs
     - headroom
     - margin_mv = 111.05, vce_q2_v = 0.74304, vbg_settled_v = 0.99657
     - saturation_margin
     -  
   * - ss_cold_bcs
     - loop
     - vbg_op_v = 0.99657, pm_deg = 111.81, unity_khz = 4039.7, loop_dc_db = 101.03, ictat_pm_deg = 84.75, ictat_unity_khz = 2353.2, ictat_loop_dc_db = 121.16
     - phase_margin, ictat_phase_margin
     -  
   * - ss_cold_bcs
     - system
     - vbg_v = 0.99649, vbg_pin_side_v = 0.99654, vdda_settled = 2.7, held_high = 7.5694e-07..0.004845, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - ff_hot_wcs
     - startup
     - vbg_final = 1.0076, vbg_high = 1.0076, vbg_low = 1.0076, vce_q1_peak_v = 0.57797, vce_q2_peak_v = 0.49883, vce_q13_peak_v = 0.70396, vce_a1_peak_v = 0.51953, vce_a2_peak_v = 0.52666, vce_a3_peak_v = 0.52643, vce_b1_peak_v = 0.74809, vce_b2_peak_v = 0.67014, vce_b3_peak_v = 0.57113, vce_q3_peak_v = 0.54594, idd_avg = -1.1401e-05, error_pct = 0, vce_max_v = 0.74809, idd_ua = 11.401
     - startup, npn_vce
     -  
   * - ff_hot_wcs
     - headroom
     - margin_mv = 107.11, vce_q2_v = 0.49487, vbg_settled_v = 1.0076
     - saturation_margin
     -  
   * - ff_hot_wcs
     - loop
     - failed: the command of bench loop exited with 1: loop bench failed: loop_ac: Error: The operating point could not be simulated successfully. (see /work/main/build/crossings/spec/loop/ff_hot_wcs/loop_ac.log); see build/crossings/spec/loop/ff_hot_wcs/command.log
     -  
     - phase_margin, ictat_phase_margin
   * - ff_hot_wcs
     - system
     - vbg_v = 1.0075, vbg_pin_side_v = 1.0075, vdda_settled = 2.7, held_high = 1.8321e-06..0.0059349, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - sf_cold
     - startup
     - vbg_final = 1.0015, vbg_high = 1.0015, vbg_low = 1.0015, vce_q1_peak_v = 0.79522, vce_q2_peak_v = 0.74531, vce_q13_peak_v = 1.1603, vce_a1_peak_v = 0.75787, vce_a2_peak_v = 0.78097, vce_a3_peak_v = 0.78106, vce_b1_peak_v = 1.0291, vce_b2_peak_v = 0.98569, vce_b3_peak_v = 0.76137, vce_q3_peak_v = 0.76341, idd_avg = -8.3506e-06, error_pct = 0, vce_max_v = 1.1603, idd_ua = 8.3506
     - startup, npn_vce
     -  
   * - sf_cold
     - headroom
     - margin_mv = 112.93, vce_q2_v = 0.74256, vbg_settled_v = 1.0015
     - saturation_margin
     -  
   * - sf_cold
     - loop
     - vbg_op_v = 1.0015, pm_deg = 113.22, unity_khz = 3141.1, loop_dc_db = 101.57, ictat_pm_deg = 84.79, ictat_unity_khz = 1922.5, ictat_loop_dc_db = 121.09
     - phase_margin, ictat_phase_margin
     -  
   * - sf_cold
     - system
     - vbg_v = 1.0015, vbg_pin_side_v = 1.0015, vdda_settled = 2.7, held_high = 7.2892e-07..0.004759, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - fs_cold
     - startup
     - vbg_final = 1.0006, vbg_high = 1.0006, vbg_low = 1.0006, vce_q1_peak_v = 0.79385, vce_q2_peak_v = 0.74308, vce_q13_peak_v = 1.0931, vce_a1_peak_v = 0.75438, vce_a2_peak_v = 0.76873, vce_a3_peak_v = 0.76894, vce_b1_peak_v = 1.0497, vce_b2_peak_v = 1.0066, vce_b3_peak_v = 0.7645, vce_q3_peak_v = 0.74452, idd_avg = -8.3171e-06, error_pct = 0, vce_max_v = 1.0931, idd_ua = 8.3171
     - startup, npn_vce
     -  
   * - fs_cold
     - headroom
     - margin_mv = 112.83, vce_q2_v = 0.74102, vbg_settled_v = 1.0006
     - saturation_margin
     -  
   * - fs_cold
     - loop
     - vbg_op_v = 1.0006, pm_deg = 112.93, unity_khz = 3178, loop_dc_db = 101.63, ictat_pm_deg = 84.82, ictat_unity_khz = 1932.6, ictat_loop_dc_db = 121.03
     - phase_margin, ictat_phase_margin
     -  
   * - fs_cold
     - system
     - vbg_v = 1.0005, vbg_pin_side_v = 1.0006, vdda_settled = 2.7, held_high = 7.0754e-07..0.0050199, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - sf_hot
     - startup
     - vbg_final = 1.001, vbg_high = 1.001, vbg_low = 1.001, vce_q1_peak_v = 0.57832, vce_q2_peak_v = 0.50699, vce_q13_peak_v = 0.76043, vce_a1_peak_v = 0.51724, vce_a2_peak_v = 0.52697, vce_a3_peak_v = 0.52692, vce_b1_peak_v = 0.78695, vce_b2_peak_v = 0.7094, vce_b3_peak_v = 0.56675, vce_q3_peak_v = 0.55176, idd_avg = -1.2985e-05, error_pct = 0, vce_max_v = 0.78695, idd_ua = 12.985
     - startup, npn_vce
     -  
   * - sf_hot
     - headroom
     - margin_mv = 153, vce_q2_v = 0.50187, vbg_settled_v = 1.001
     - saturation_margin
     -  
   * - sf_hot
     - loop
     - failed: the command of bench loop exited with 1: loop bench failed: loop_ac: Error: The operating point could not be simulated successfully. (see /work/main/build/crossings/spec/loop/sf_hot/loop_ac.log); see build/crossings/spec/loop/sf_hot/command.log
     -  
     - phase_margin, ictat_phase_margin
   * - sf_hot
     - system
     - vbg_v = 1.0009, vbg_pin_side_v = 1.0009, vdda_settled = 3.6, held_high = 1.8074e-06..0.0062176, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - fs_hot
     - startup
     - vbg_final = 1.0001, vbg_high = 1.0001, vbg_low = 1.0001, vce_q1_peak_v = 0.57748, vce_q2_peak_v = 0.50443, vce_q13_peak_v = 0.73356, vce_a1_peak_v = 0.51894, vce_a2_peak_v = 0.52571, vce_a3_peak_v = 0.52562, vce_b1_peak_v = 0.79947, vce_b2_peak_v = 0.72201, vce_b3_peak_v = 0.56788, vce_q3_peak_v = 0.55462, idd_avg = -1.2954e-05, error_pct = 0, vce_max_v = 0.79947, idd_ua = 12.954
     - startup, npn_vce
     -  
   * - fs_hot
     - headroom
     - margin_mv = 147.97, vce_q2_v = 0.49963, vbg_settled_v = 1.0001
     - saturation_margin
     -  
   * - fs_hot
     - loop
     - failed: the command of bench loop exited with 1: loop bench failed: loop_ac: Error: The operating point could not be simulated successfully. (see /work/main/build/crossings/spec/loop/fs_hot/loop_ac.log); see build/crossings/spec/loop/fs_hot/command.log
     -  
     - phase_margin, ictat_phase_margin
   * - fs_hot
     - system
     - vbg_v = 0.99998, vbg_pin_side_v = 1, vdda_settled = 3.6, held_high = 1.4901e-06..0.0062867, clear_ok = 1
     - function_corners, clear_ok
     -  

Misses
------

Every row that missed or was not measured at a crossing is listed below.

- ff_hot_wcs, loop: phase_margin not measured, because the run failed
- ff_hot_wcs, loop: ictat_phase_margin not measured, because the run failed
- sf_hot, loop: phase_margin not measured, because the run failed
- sf_hot, loop: ictat_phase_margin not measured, because the run failed
- fs_hot, loop: phase_margin not measured, because the run failed
- fs_hot, loop: ictat_phase_margin not measured, because the run failed
