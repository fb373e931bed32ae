Crossing corners
================

The three sign-off corners tie slow MOS to cold, low vdda and worst-case passives, and fast MOS to hot, high vdda and best-case passives. The crossing corners below combine the ranges of the specification in the ways those three leave out. The corners count as closed only after the start-up, headroom, loop and system benches have run once at every crossing. These runs are made outside CI, on the schematic netlists of the five cells.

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
     - vbg_final = 1.0077, vbg_high = 1.0077, vbg_low = 1.0077, vce_q1_peak_v = 0.80062, vce_q2_peak_v = 0.75533, vce_q13_peak_v = 1.1618, vce_a1_peak_v = 0.76274, vce_a2_peak_v = 0.7851, vce_a3_peak_v = 0.78512, vce_b1_peak_v = 1.2207, vce_b2_peak_v = 1.1767, vce_b3_peak_v = 0.78085, vce_q3_peak_v = 0.77297, idd_avg = -7.9214e-06, error_pct = 0, vce_max_v = 1.2207, idd_ua = 7.9214
     - startup, npn_vce
     -  
   * - ss_cold_high
     - headroom
     - margin_mv = 114.01, vce_q2_v = 0.75128, vbg_settled_v = 1.0077
     - saturation_margin
     -  
   * - ss_cold_high
     - loop
     - vbg_op_v = 1.0077, pm_deg = 114.24, unity_khz = 2734, loop_dc_db = 102.52, ictat_pm_deg = 84.92, ictat_unity_khz = 1594.9, ictat_loop_dc_db = 120.87
     - phase_margin, ictat_phase_margin
     -  
   * - ss_cold_high
     - system
     - vbg_v = 1.0077, vbg_pin_side_v = 1.0077, vdda_settled = 3.6, held_high = 8.6849e-07..0.026331, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - ff_hot_low
     - startup
     - vbg_final = 0.99271, vbg_high = 0.99271, vbg_low = 0.99271, vce_q1_peak_v = 0.57259, vce_q2_peak_v = 0.49553, vce_q13_peak_v = 0.6974, vce_a1_peak_v = 0.5055, vce_a2_peak_v = 0.50753, vce_a3_peak_v = 0.50753, vce_b1_peak_v = 0.71418, vce_b2_peak_v = 0.63811, vce_b3_peak_v = 0.55949, vce_q3_peak_v = 0.525, idd_avg = -1.4361e-05, error_pct = 0, vce_max_v = 0.71418, idd_ua = 14.361
     - startup, npn_vce
     -  
   * - ff_hot_low
     - headroom
     - margin_mv = 130.47, vce_q2_v = 0.49226, vbg_settled_v = 0.99271
     - saturation_margin
     -  
   * - ff_hot_low
     - loop
     - vbg_op_v = 0.9927, pm_deg = 108.49, unity_khz = 4154, loop_dc_db = 93.18, ictat_pm_deg = 84.02, ictat_unity_khz = 2119, ictat_loop_dc_db = 112.76
     - phase_margin, ictat_phase_margin
     -  
   * - ff_hot_low
     - system
     - vbg_v = 0.9926, vbg_pin_side_v = 0.99267, vdda_settled = 2.7, held_high = 1.8321e-06..0.040328, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - ss_cold_bcs
     - startup
     - vbg_final = 0.99657, vbg_high = 0.99657, vbg_low = 0.99657, vce_q1_peak_v = 0.79595, vce_q2_peak_v = 0.74638, vce_q13_peak_v = 1.1618, vce_a1_peak_v = 0.75543, vce_a2_peak_v = 0.7757, vce_a3_peak_v = 0.77577, vce_b1_peak_v = 0.92841, vce_b2_peak_v = 0.886, vce_b3_peak_v = 0.77107, vce_q3_peak_v = 0.7615, idd_avg = -9.4674e-06, error_pct = 0, vce_max_v = 1.1618, idd_ua = 9.4674
     - startup, npn_vce
     -  
   * - ss_cold_bcs
     - headroom
     - margin_mv = 111.05, vce_q2_v = 0.74304, vbg_settled_v = 0.99657
     - saturation_margin
     -  
   * - ss_cold_bcs
     - loop
     - vbg_op_v = 0.99657, pm_deg = 110.52, unity_khz = 4455.2, loop_dc_db = 101.03, ictat_pm_deg = 84.75, ictat_unity_khz = 2353.2, ictat_loop_dc_db = 121.16
     - phase_margin, ictat_phase_margin
     -  
   * - ss_cold_bcs
     - system
     - vbg_v = 0.99649, vbg_pin_side_v = 0.99654, vdda_settled = 2.7, held_high = 7.5691e-07..0.021678, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - ff_hot_wcs
     - startup
     - vbg_final = 1.0076, vbg_high = 1.0076, vbg_low = 1.0076, vce_q1_peak_v = 0.57813, vce_q2_peak_v = 0.499, vce_q13_peak_v = 0.70412, vce_a1_peak_v = 0.51953, vce_a2_peak_v = 0.5267, vce_a3_peak_v = 0.52646, vce_b1_peak_v = 0.73206, vce_b2_peak_v = 0.65447, vce_b3_peak_v = 0.57279, vce_q3_peak_v = 0.54596, idd_avg = -1.1401e-05, error_pct = 0, vce_max_v = 0.73206, idd_ua = 11.401
     - startup, npn_vce
     -  
   * - ff_hot_wcs
     - headroom
     - margin_mv = 107.11, vce_q2_v = 0.49487, vbg_settled_v = 1.0076
     - saturation_margin
     -  
   * - ff_hot_wcs
     - loop
     - vbg_op_v = 1.0076, pm_deg = 112.26, unity_khz = 2571.1, loop_dc_db = 93.54, ictat_pm_deg = 83.88, ictat_unity_khz = 1426.4, ictat_loop_dc_db = 112.86
     - phase_margin, ictat_phase_margin
     -  
   * - ff_hot_wcs
     - system
     - vbg_v = 1.0075, vbg_pin_side_v = 1.0075, vdda_settled = 2.7, held_high = 1.8321e-06..0.040488, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - sf_cold
     - startup
     - vbg_final = 1.0015, vbg_high = 1.0015, vbg_low = 1.0015, vce_q1_peak_v = 0.79493, vce_q2_peak_v = 0.74596, vce_q13_peak_v = 1.1604, vce_a1_peak_v = 0.75782, vce_a2_peak_v = 0.78098, vce_a3_peak_v = 0.78107, vce_b1_peak_v = 0.9754, vce_b2_peak_v = 0.93207, vce_b3_peak_v = 0.77386, vce_q3_peak_v = 0.76345, idd_avg = -8.3506e-06, error_pct = 0, vce_max_v = 1.1604, idd_ua = 8.3506
     - startup, npn_vce
     -  
   * - sf_cold
     - headroom
     - margin_mv = 112.93, vce_q2_v = 0.74256, vbg_settled_v = 1.0015
     - saturation_margin
     -  
   * - sf_cold
     - loop
     - vbg_op_v = 1.0015, pm_deg = 112.37, unity_khz = 3472.9, loop_dc_db = 101.57, ictat_pm_deg = 84.79, ictat_unity_khz = 1922.5, ictat_loop_dc_db = 121.09
     - phase_margin, ictat_phase_margin
     -  
   * - sf_cold
     - system
     - vbg_v = 1.0015, vbg_pin_side_v = 1.0015, vdda_settled = 2.7, held_high = 7.2889e-07..0.021896, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - fs_cold
     - startup
     - vbg_final = 1.0006, vbg_high = 1.0006, vbg_low = 1.0006, vce_q1_peak_v = 0.79362, vce_q2_peak_v = 0.74444, vce_q13_peak_v = 1.0932, vce_a1_peak_v = 0.75439, vce_a2_peak_v = 0.76874, vce_a3_peak_v = 0.76895, vce_b1_peak_v = 0.97435, vce_b2_peak_v = 0.9312, vce_b3_peak_v = 0.77373, vce_q3_peak_v = 0.74454, idd_avg = -8.3171e-06, error_pct = 0, vce_max_v = 1.0932, idd_ua = 8.3171
     - startup, npn_vce
     -  
   * - fs_cold
     - headroom
     - margin_mv = 112.83, vce_q2_v = 0.74102, vbg_settled_v = 1.0006
     - saturation_margin
     -  
   * - fs_cold
     - loop
     - vbg_op_v = 1.0006, pm_deg = 112.04, unity_khz = 3525.4, loop_dc_db = 101.63, ictat_pm_deg = 84.82, ictat_unity_khz = 1932.6, ictat_loop_dc_db = 121.03
     - phase_margin, ictat_phase_margin
     -  
   * - fs_cold
     - system
     - vbg_v = 1.0005, vbg_pin_side_v = 1.0006, vdda_settled = 2.7, held_high = 7.0751e-07..0.020634, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - sf_hot
     - startup
     - vbg_final = 1.001, vbg_high = 1.001, vbg_low = 1.001, vce_q1_peak_v = 0.57825, vce_q2_peak_v = 0.50667, vce_q13_peak_v = 0.76067, vce_a1_peak_v = 0.51723, vce_a2_peak_v = 0.52703, vce_a3_peak_v = 0.52697, vce_b1_peak_v = 0.75499, vce_b2_peak_v = 0.67723, vce_b3_peak_v = 0.56572, vce_q3_peak_v = 0.55175, idd_avg = -1.2985e-05, error_pct = 0, vce_max_v = 0.76067, idd_ua = 12.985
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
     - vbg_v = 1.0009, vbg_pin_side_v = 1.0009, vdda_settled = 3.6, held_high = 1.8073e-06..0.042512, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - fs_hot
     - startup
     - vbg_final = 1.0001, vbg_high = 1.0001, vbg_low = 1.0001, vce_q1_peak_v = 0.57744, vce_q2_peak_v = 0.5043, vce_q13_peak_v = 0.73366, vce_a1_peak_v = 0.51896, vce_a2_peak_v = 0.52576, vce_a3_peak_v = 0.52568, vce_b1_peak_v = 0.75273, vce_b2_peak_v = 0.67517, vce_b3_peak_v = 0.5665, vce_q3_peak_v = 0.55466, idd_avg = -1.2954e-05, error_pct = 0, vce_max_v = 0.75273, idd_ua = 12.954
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
     - vbg_v = 0.99998, vbg_pin_side_v = 1, vdda_settled = 3.6, held_high = 1.49e-06..0.039975, clear_ok = 1
     - function_corners, clear_ok
     -  

Misses
------

Every row that missed or was not measured at a crossing is listed below.

- sf_hot, loop: phase_margin not measured, because the run failed
- sf_hot, loop: ictat_phase_margin not measured, because the run failed
- fs_hot, loop: phase_margin not measured, because the run failed
- fs_hot, loop: ictat_phase_margin not measured, because the run failed
