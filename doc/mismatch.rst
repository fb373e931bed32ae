Mismatch breakdown
==================

This run was made on the core with Q1:Q2 as 8 and 64 unit npn.
The untrimmed spread of VBG is split by turning the PDK's mismatch on for one device group at a time, with
every other instance given mm_ok=0. Each group takes the same 30 fixed seeds at typical, on the schematic, with code 0.
VBG is read after a power-up at -40, 27 and 125 C. The residue columns give the sigma of the error left at
each end of the range once the 27 C error is removed as a PTAT term, which is what a single trim cannot
cancel (1 mV at an end is about 6 ppm/C of drift).

This page is written by analysis/breakdown.py, which ``make mismatch-breakdown`` runs with signoff sim on
analysis/mismatch.toml. The groups add in quadrature to 7.84 mV against 7.54 mV for all devices together.

.. list-table::
   :header-rows: 1

   * - group
     - sigma at 27 C (mV)
     - residue at -40 C (mV)
     - residue at 125 C (mV)
   * - all
     - 7.54
     - 0.727
     - 1.005
   * - core npn
     - 6.48
     - 0.237
     - 0.045
   * - stack npn
     - 2.97
     - 0.032
     - 0.073
   * - other npn
     - 0.10
     - 0.030
     - 0.029
   * - core mos
     - 1.02
     - 0.189
     - 0.371
   * - ictat mos
     - 0.06
     - 0.021
     - 0.031
   * - stack feeds
     - 0.80
     - 0.171
     - 0.270
   * - stack sinks
     - 2.98
     - 0.609
     - 0.970
   * - output mos
     - 0.08
     - 0.386
     - 0.062
   * - resistors
     - 0.16
     - 0.015
     - 0.018
   * - trim block
     - 0.03
     - 0.000
     - 0.001
