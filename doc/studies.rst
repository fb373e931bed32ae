Studies
=======

These runs are made outside CI, each by a make target, on the extracted netlist of the drawn core and the
schematic netlists of the other cells. This page is written by analysis/studies.py from their folders under
build/studies. The script writes the sections named on its command line (every section by default) and keeps
the others as they stand, so sections can come from different versions of the circuit, and each says which
runs it was written from. The mismatch breakdown by device group has a page of its own.

Drift sweep methods
-------------------

``make drift-methods`` runs the drift_methods bench of analysis/hemcurve.toml. At each corner it compares
the dc walk of the drift bench (1 C steps from the settled 27 C power-up) with a fresh power-up at every
5 C point, after the same trim. The sweep_agreement row allows 10 uV. These runs were made before the buffered output was added.

.. list-table::
   :header-rows: 1

   * - corner
     - largest difference (uV)
     - at (C)
     - drift, power-up grid (ppm/C)
     - drift, dc walk (ppm/C)
   * - typical
     - 0.44
     - 125
     - 4.913
     - 4.917
   * - slow_cold
     - 0.45
     - -10
     - 12.032
     - 12.068
   * - fast_hot
     - 0.47
     - 90
     - 15.655
     - 15.663

Over 10 of 10 mismatch seeds at typical (``--samples 10``), the drift on the 1 C dc walk less the drift on its 15 C subset, the grid of the mismatch samples, ran from 0.001 to 0.145 ppm/C against the 0.5 ppm/C allowed.

Trim at the extreme corners
---------------------------

``make trim-extremes`` runs the trim bench over 10 mismatch seeds other than CI's (``--seed 2``) at slow_cold
and fast_hot. These runs were made before the buffered output was added.

.. list-table::
   :header-rows: 1

   * - corner
     - runs with figures
     - untrimmed mean (V)
     - untrimmed sigma (mV)
     - reach margin, mean less 3 sigma (%)
     - worst step (%)
     - worst residual (%)
     - codes
   * - slow_cold
     - 10 of 10
     - 1.00310
     - 4.58
     - 1.314
     - 0.1862
     - 0.0803
     - -6 to 2
   * - fast_hot
     - 10 of 10
     - 0.98957
     - 4.66
     - 0.060
     - 0.1860
     - 0.1234
     - 2 to 10

Drift under mismatch
--------------------

``make drift-mismatch`` runs the drift bench over 30 mismatch seeds (CI's set) at each sign-off corner, one
folder a corner (build/studies/drift-mismatch-CORNER, and ``DRIFT_CORNERS=slow_cold`` runs one corner alone).
Every power-up is read once vbg and vref have settled, and every sample walks temperature in 1 C dc steps
where the walk converges. The vbg columns give the drift of vbg after its one trim at 27 C, the vref columns
the drift of vref after the same trim. The run column names the folder that each row was written from, or
the earlier run that a row was kept from.

.. list-table::
   :header-rows: 1

   * - corner
     - run
     - runs with figures
     - vbg least (ppm/C)
     - vbg mean (ppm/C)
     - vbg worst (ppm/C)
     - vbg slope (uV/C)
     - vbg seeds over 30 ppm/C
     - vref least (ppm/C)
     - vref mean (ppm/C)
     - vref worst (ppm/C)
     - vref seeds over 30 ppm/C
     - seeds without figures
   * - typical
     - before the buffered output was added
     - 30 of 30
     - 4.00
     - 9.60
     - 21.56
     - -21.8 to 14.0
     - none
     - 
     - 
     - 
     - 
     - none
   * - slow_cold
     - drift-mismatch-slow_cold
     - 30 of 30
     - 4.66
     - 11.34
     - 30.86
     - -32.8 to 3.1
     - 16
     - 4.78
     - 11.55
     - 29.20
     - none
     - none
   * - fast_hot
     - before the buffered output was added
     - 29 of 30
     - 4.28
     - 15.18
     - 29.02
     - -7.7 to 27.4
     - none
     - 
     - 
     - 
     - 
     - 1 (drift bench failed: drift_powered_0: ngspice ran past 20 minutes)

Corner split
------------

``make corner-split`` runs the drift bench with one corner section changed at a time from typical
(analysis/hemcurve.toml), and the spread bench (VBG at code 0 after a power-up) over 10 seeds other than
CI's at the corners that move most. These runs were made before the buffered output was added.

.. list-table::
   :header-rows: 1

   * - corner
     - untrimmed VBG (V)
     - code
     - slope after trim (uV/C)
     - drift (ppm/C)
     - sweep
     - untrimmed sigma, 10 seeds (mV)
   * - typical
     - 0.99999
     - 0
     - -1.32
     - 4.92
     - dc walk, 1 C steps
     - 4.61
   * - slow_cold
     - 1.00698
     - -4
     - -11.35
     - 12.07
     - dc walk, 1 C steps
     - 4.58
   * - fast_hot
     - 0.99351
     - 4
     - 12.32
     - 15.66
     - dc walk, 1 C steps
     - 4.66
   * - mos_ss
     - 1.00032
     - 0
     - -1.24
     - 4.96
     - dc walk, 1 C steps
     - 4.63
   * - mos_ff
     - 0.99964
     - 0
     - -1.49
     - 4.79
     - dc walk, 1 C steps
     - 4.60
   * - res_wcs
     - 0.99966
     - 0
     - -8.12
     - 8.97
     - dc walk, 1 C steps
     - 4.56
   * - res_bcs
     - 0.99925
     - 0
     - 5.21
     - 9.13
     - dc walk, 1 C steps
     - 4.68
   * - hbt_wcs
     - 1.00694
     - -4
     - -5.12
     - 6.67
     - dc walk, 1 C steps
     - 4.61
   * - hbt_bcs
     - 0.99456
     - 3
     - -0.20
     - 5.12
     - dc walk, 1 C steps
     - 4.61
   * - vdd_low
     - 1.00000
     - 0
     - -0.83
     - 4.96
     - power-up, 5 C grid
     - 
   * - vdd_high
     - 0.99999
     - 0
     - -1.57
     - 4.86
     - dc walk, 1 C steps
     -

Start-up at other supply ramps
------------------------------

``make ramps`` runs the start-up bench from supply ramps other than the specification's 10 us, as the
startup_ramp benches of analysis/hemcurve.toml: 100 us and 1 ms at slow_cold, where vref settles slowest, and
1 us at fast_hot, where a fast ramp lifts vbg and the npn collectors most. Each runs the bench's four loads
on vref (0 and 10 uA with 10 and 50 pF) and gives the worst of them. vref's overshoot is its highest point
above its settled value (its value 140 us after the ramp) at any time, and its error the largest excursion
from the settled value from 50 us after the ramp on. Project rows in analysis/hemcurve.toml hold the
overshoot to 0.5 % and the npn VCE to 1.5 V at the corner named. These rows are outside CI, because the
specification's start-up row and the vref_overshoot row are judged at the 10 us ramp alone. vbg's peak is
read from the no-load, 50 pF case.

.. list-table::
   :header-rows: 1

   * - ramp
     - corner
     - step limit
     - vref overshoot (%)
     - at
     - vref error from 50 us after the ramp (%)
     - at
     - vbg peak above settled (%)
     - vbg peak at (us)
     - largest npn VCE (V)
     - npn, at
     - rows
   * - 100 us
     - slow_cold
     - 100 ns
     - 0.037
     - 0 uA, 50 pF
     - 0.0144
     - 10 uA, 10 pF
     - 1.04
     - 86.0
     - 1.177
     - q13, 10 uA, 10 pF
     - vref_overshoot_ramp_100us met, npn_vce_ramp_100us met
   * - 1 ms
     - slow_cold
     - 1 us
     - 0.127
     - 10 uA, 50 pF
     - 0.0003
     - 10 uA, 10 pF
     - 0.10
     - 801.2
     - 1.189
     - q13, 0 uA, 50 pF
     - vref_overshoot_ramp_1ms met, npn_vce_ramp_1ms met
   * - 1 us
     - fast_hot
     - 100 ns
     - 0.000
     - 0 uA, 50 pF
     - 0.0358
     - 10 uA, 10 pF
     - 141.67
     - 1.7
     - 1.329
     - b1, 10 uA, 10 pF
     - vref_overshoot_ramp_1us met, npn_vce_ramp_1us met

Every row of these runs was met.
