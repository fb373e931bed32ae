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
     - vbg_final = 1.0077, vbg_high = 1.0077, vbg_low = 1.0077, vce_q1_peak_v = 0.79901, vce_q2_peak_v = 0.75631, vce_q13_peak_v = 1.3413, vce_a1_peak_v = 0.76254, vce_a2_peak_v = 0.78528, vce_a3_peak_v = 0.78531, vce_b1_peak_v = 1.2285, vce_b2_peak_v = 1.1845, vce_b3_peak_v = 0.77932, vce_q3_peak_v = 0.77301, idd_avg = -7.7438e-06, error_pct = 0, vce_max_v = 1.3413, idd_ua = 7.7438
     - startup, npn_vce
     -  
   * - ss_cold_high
     - headroom
     - margin_mv = 114.03, vce_q2_v = 0.75221, vbg_settled_v = 1.0077
     - saturation_margin
     -  
   * - ss_cold_high
     - loop
     - vbg_op_v = 1.0077, pm_deg = 115.02, unity_khz = 2823.7, loop_dc_db = 102.01, ictat_pm_deg = 75.93, ictat_unity_khz = 1588, ictat_loop_dc_db = 121.97
     - phase_margin, ictat_phase_margin
     -  
   * - ss_cold_high
     - system
     - vbg_v = 1.0077, vbg_pin_side_v = 1.0077, vdda_settled = 3.6, held_high = 8.6849e-07..0.026534, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - ff_hot_low
     - startup
     - vbg_final = 0.99271, vbg_high = 0.99271, vbg_low = 0.99271, vce_q1_peak_v = 0.571, vce_q2_peak_v = 0.49641, vce_q13_peak_v = 0.89169, vce_a1_peak_v = 0.50543, vce_a2_peak_v = 0.50824, vce_a3_peak_v = 0.50827, vce_b1_peak_v = 0.71417, vce_b2_peak_v = 0.63794, vce_b3_peak_v = 0.55878, vce_q3_peak_v = 0.52464, idd_avg = -1.399e-05, error_pct = 0, vce_max_v = 0.89169, idd_ua = 13.99
     - startup, npn_vce
     -  
   * - ff_hot_low
     - headroom
     - margin_mv = -154.87, vce_q2_v = 0.49326, vbg_settled_v = 0.99271
     -  
     - saturation_margin (margin_mv = -154.87)
   * - ff_hot_low
     - loop
     - vbg_op_v = 0.99271, pm_deg = 108.81, unity_khz = 4189.6, loop_dc_db = 89.53, ictat_pm_deg = 77.85, ictat_unity_khz = 1999, ictat_loop_dc_db = 80.23
     - phase_margin, ictat_phase_margin
     -  
   * - ff_hot_low
     - system
     - vbg_v = 0.99261, vbg_pin_side_v = 0.99268, vdda_settled = 2.7, held_high = 1.8321e-06..0.040354, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - ss_cold_bcs
     - startup
     - vbg_final = 0.99657, vbg_high = 0.99657, vbg_low = 0.99657, vce_q1_peak_v = 0.79424, vce_q2_peak_v = 0.74676, vce_q13_peak_v = 1.1666, vce_a1_peak_v = 0.75527, vce_a2_peak_v = 0.77569, vce_a3_peak_v = 0.77576, vce_b1_peak_v = 0.92944, vce_b2_peak_v = 0.88703, vce_b3_peak_v = 0.77004, vce_q3_peak_v = 0.76126, idd_avg = -9.2498e-06, error_pct = 0, vce_max_v = 1.1666, idd_ua = 9.2498
     - startup, npn_vce
     -  
   * - ss_cold_bcs
     - headroom
     - margin_mv = 84.149, vce_q2_v = 0.74398, vbg_settled_v = 0.99657
     -  
     - saturation_margin (margin_mv = 84.149)
   * - ss_cold_bcs
     - loop
     - vbg_op_v = 0.99657, pm_deg = 110.53, unity_khz = 4590, loop_dc_db = 100.03, ictat_pm_deg = 73.29, ictat_unity_khz = 2342.6, ictat_loop_dc_db = 122.25
     - phase_margin, ictat_phase_margin
     -  
   * - ss_cold_bcs
     - system
     - vbg_v = 0.99649, vbg_pin_side_v = 0.99654, vdda_settled = 2.7, held_high = 7.5691e-07..0.021734, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - ff_hot_wcs
     - startup
     - vbg_final = 1.0076, vbg_high = 1.0076, vbg_low = 1.0076, vce_q1_peak_v = 0.57584, vce_q2_peak_v = 0.49987, vce_q13_peak_v = 0.90774, vce_a1_peak_v = 0.51934, vce_a2_peak_v = 0.52762, vce_a3_peak_v = 0.5274, vce_b1_peak_v = 0.73187, vce_b2_peak_v = 0.65414, vce_b3_peak_v = 0.57136, vce_q3_peak_v = 0.54562, idd_avg = -1.1097e-05, error_pct = 0, vce_max_v = 0.90774, idd_ua = 11.097
     - startup, npn_vce
     -  
   * - ff_hot_wcs
     - headroom
     - margin_mv = -167.4, vce_q2_v = 0.49628, vbg_settled_v = 1.0076
     -  
     - saturation_margin (margin_mv = -167.4)
   * - ff_hot_wcs
     - loop
     - vbg_op_v = 1.0076, pm_deg = 113.1, unity_khz = 2613.9, loop_dc_db = 92.97, ictat_pm_deg = 79.41, ictat_unity_khz = 1355.9, ictat_loop_dc_db = 78.98
     - phase_margin, ictat_phase_margin
     -  
   * - ff_hot_wcs
     - system
     - vbg_v = 1.0075, vbg_pin_side_v = 1.0075, vdda_settled = 2.7, held_high = 1.8321e-06..0.040449, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - sf_cold
     - startup
     - vbg_final = 1.0015, vbg_high = 1.0015, vbg_low = 1.0015, vce_q1_peak_v = 0.79314, vce_q2_peak_v = 0.74635, vce_q13_peak_v = 1.1513, vce_a1_peak_v = 0.75761, vce_a2_peak_v = 0.78098, vce_a3_peak_v = 0.78107, vce_b1_peak_v = 0.9776, vce_b2_peak_v = 0.93427, vce_b3_peak_v = 0.77279, vce_q3_peak_v = 0.7632, idd_avg = -8.1548e-06, error_pct = 0, vce_max_v = 1.1512, idd_ua = 8.1548
     - startup, npn_vce
     -  
   * - sf_cold
     - headroom
     - margin_mv = 112.93, vce_q2_v = 0.74363, vbg_settled_v = 1.0015
     - saturation_margin
     -  
   * - sf_cold
     - loop
     - vbg_op_v = 1.0015, pm_deg = 112.71, unity_khz = 3585.1, loop_dc_db = 100.98, ictat_pm_deg = 74.67, ictat_unity_khz = 1914.8, ictat_loop_dc_db = 122.33
     - phase_margin, ictat_phase_margin
     -  
   * - sf_cold
     - system
     - vbg_v = 1.0015, vbg_pin_side_v = 1.0015, vdda_settled = 2.7, held_high = 7.2889e-07..0.021959, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - fs_cold
     - startup
     - vbg_final = 1.0006, vbg_high = 1.0006, vbg_low = 1.0006, vce_q1_peak_v = 0.79187, vce_q2_peak_v = 0.7449, vce_q13_peak_v = 1.0918, vce_a1_peak_v = 0.7543, vce_a2_peak_v = 0.76881, vce_a3_peak_v = 0.76902, vce_b1_peak_v = 0.97607, vce_b2_peak_v = 0.93292, vce_b3_peak_v = 0.77281, vce_q3_peak_v = 0.74425, idd_avg = -8.1212e-06, error_pct = 0, vce_max_v = 1.0918, idd_ua = 8.1212
     - startup, npn_vce
     -  
   * - fs_cold
     - headroom
     - margin_mv = 112.84, vce_q2_v = 0.74213, vbg_settled_v = 1.0006
     - saturation_margin
     -  
   * - fs_cold
     - loop
     - vbg_op_v = 1.0006, pm_deg = 112.34, unity_khz = 3641.8, loop_dc_db = 101.01, ictat_pm_deg = 74.61, ictat_unity_khz = 1925.1, ictat_loop_dc_db = 122.14
     - phase_margin, ictat_phase_margin
     -  
   * - fs_cold
     - system
     - vbg_v = 1.0005, vbg_pin_side_v = 1.0006, vdda_settled = 2.7, held_high = 7.0751e-07..0.020665, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - sf_hot
     - startup
     - vbg_final = 1.001, vbg_high = 1.001, vbg_low = 1.001, vce_q1_peak_v = 0.57611, vce_q2_peak_v = 0.50691, vce_q13_peak_v = 0.94042, vce_a1_peak_v = 0.51693, vce_a2_peak_v = 0.52786, vce_a3_peak_v = 0.52781, vce_b1_peak_v = 0.75589, vce_b2_peak_v = 0.67814, vce_b3_peak_v = 0.56516, vce_q3_peak_v = 0.55202, idd_avg = -1.2652e-05, error_pct = 0, vce_max_v = 0.94041, idd_ua = 12.652
     - startup, npn_vce
     -  
   * - sf_hot
     - headroom
     - margin_mv = -105.82, vce_q2_v = 0.50279, vbg_settled_v = 1.001
     -  
     - saturation_margin (margin_mv = -105.82)
   * - sf_hot
     - loop
     - failed: the command of bench loop exited with 1: loop bench failed: loop_ac: Error: The operating point could not be simulated successfully. (see /work/main/build/crossings/spec/loop/sf_hot/loop_ac.log); see build/crossings/spec/loop/sf_hot/command.log
     -  
     - phase_margin, ictat_phase_margin
   * - sf_hot
     - system
     - vbg_v = 1.0009, vbg_pin_side_v = 1.0009, vdda_settled = 3.6, held_high = 1.8073e-06..0.04257, clear_ok = 1
     - function_corners, clear_ok
     -  
   * - fs_hot
     - startup
     - vbg_final = 1, vbg_high = 1, vbg_low = 1, vce_q1_peak_v = 0.5755, vce_q2_peak_v = 0.50453, vce_q13_peak_v = 0.93281, vce_a1_peak_v = 0.51878, vce_a2_peak_v = 0.5269, vce_a3_peak_v = 0.52681, vce_b1_peak_v = 0.75334, vce_b2_peak_v = 0.67578, vce_b3_peak_v = 0.56515, vce_q3_peak_v = 0.55515, idd_avg = -1.2621e-05, error_pct = 0, vce_max_v = 0.93281, idd_ua = 12.621
     - startup, npn_vce
     -  
   * - fs_hot
     - headroom
     - margin_mv = -147.91, vce_q2_v = 0.50057, vbg_settled_v = 1
     -  
     - saturation_margin (margin_mv = -147.91)
   * - fs_hot
     - loop
     - vbg_op_v = 1, pm_deg = 110.92, unity_khz = 3289, loop_dc_db = 93.47, ictat_pm_deg = 78.29, ictat_unity_khz = 1637, ictat_loop_dc_db = 80.33
     - phase_margin, ictat_phase_margin
     -  
   * - fs_hot
     - system
     - vbg_v = 0.99997, vbg_pin_side_v = 1, vdda_settled = 3.6, held_high = 1.49e-06..0.040027, clear_ok = 1
     - function_corners, clear_ok
     -  

Misses
------

Every row that missed or was not measured at a crossing is listed below.

- ff_hot_low, headroom: saturation_margin (margin_mv = -154.87)
- ss_cold_bcs, headroom: saturation_margin (margin_mv = 84.149)
- ff_hot_wcs, headroom: saturation_margin (margin_mv = -167.4)
- sf_hot, headroom: saturation_margin (margin_mv = -105.82)
- sf_hot, loop: phase_margin not measured, because the run failed
- sf_hot, loop: ictat_phase_margin not measured, because the run failed
- fs_hot, headroom: saturation_margin (margin_mv = -147.91)
