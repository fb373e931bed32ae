Verilog-A model
===============

``model/hemcurve.va`` is a behavioural model of the whole reference, compiled by OpenVAF (``make model``, with the NIST 2010 constants that the Python side uses) and run in ngspice. It has three terminals, vbg, vref and vss, and computes both outputs from the temperature, the trim code and one mismatch sample. The model bench (``benches/model.py``) takes its parameters at each corner from block runs on the corner's models, compares it with the transistors over temperature, and gives the trim yield over 10,000 samples. Every yield figure on this page and in the datasheet is the model's.

Equation
--------

The model follows the circuit's equation in the Principle section of hemcurve architecture::

    VBG = (V(n0) + sum over the three pairs of (VBE(dense) - VBE(sparse)) + (R3 + R4 + R_trim(code)) * I_RPT
           + VBE(Q1) - R5 / (R5 + R6) * VBE(Q3)) * RD / (RD + R5 R6 / (R5 + R6))
    VREF = tap_units / divider_units * VBG

    I_P = G(T) * VT * ln 8 / R2 + NF(T) * VT * ln(area mismatch of Q2 against Q1, times IC1/IC2) / R2
    I_RPT = IE(Q1) + IE(Q2),   V(n0) = R8 * (pedestal feed + IE(dense 1))

Each unit npn follows VBE = NF(T) VT ln(IC / IS(T)) with NF(T) = NF (1 + TNF (T - 300.15 K)) and IS(T) in the kit's VBIC form (EA, XIS), and each base current takes beta(IC, T). I_P is Q2's emitter current. Q1's collector current equals Q2's times the core mirror's ratio, and R_PT carries both emitter currents. The stack is solved from the top: the top sink takes the sparse emitter current of pair 3 and the R_PT current, each lower sink takes a sparse emitter current and the next dense emitter current, and each dense feed also supplies the bases of its sparse device. I_C is VBE(Q13)/R7 plus Q13's base current, with Q13 biased by its own mirror copy. RD is the buffer's divider (xrda to xrde in hemcurve_buffer, five equal rppd units from vbg to vss), which loads vbg through the output's source resistance R5 R6 / (R5 + R6) with e3 held. Q3 carries the e3 sink less the current of R6 at the loaded vbg, which is solved by bisection because at -40 C R6 takes nearly all of the sink. The model card of the typical run below has R5 at 24.7 kohm, R6 at 863 kohm and RD at 3.91 Mohm, so the load takes 0.61 % off vbg at 27 C. R_trim(code) is the ladder's resistance with every segment shorted plus each segment that its bit puts in (bits 0 to 3 when high, bit 4 when low).

VREF is the tap's share of the model's VBG, three of the divider's five units. The buffer's own offset and gain error are not modelled, so the model's only vref figures are vref_ratio and vref_error_mv of the model bench (the vref row under Results), and every other vref figure of the project comes from the transistors.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - parameters
     - block run
     - fit
   * - ln_is, ea, xis, nf, tnf
     - a unit npn13G2, diode-connected, at seven currents from 5 nA to 500 nA, -40 to 125 C in 5 C steps
     - least squares on VBE against collector current
   * - beta_0 to beta_cross
     - the same run, collector current through a 0 V source
     - ln beta, quadratic in ln IC, with a term in 300.15 K / T and a cross term
   * - r2, r34, r8, r5, r6, r7, rd and their tc1, tc2
     - one piece of each resistor of the circuit, the same sweep, with each geometry and number of pieces read from the cells
     - quadratic in T - 27 C
   * - divider_units, tap_units
     - none, the units of hemcurve_buffer's divider counted from vbg to vss and from the tap to vss
     - integers, 5 and 3
   * - shorted, segment0 to segment4
     - the whole circuit at 27 C stepped through all 32 codes, the ladder's voltage over that of R3 and R4
     - least squares over the 32 codes; a segment and its switch are not separable, only their difference
   * - gain, gain_tc
     - the whole circuit at code 0 from a settled power-up at 27 C, dc steps of 1 C to each end: delta VBE of the core over VT ln 8
     - linear in T - 27 C
   * - feed1 to feed13 ratios
     - the same run, drain current of each mirror device of the stack, output and ICTAT blocks over IC2 (or over I_C for the I_C sinks)
     - cubic in T - 27 C plus a leakage term growing e-fold every 12 K up to 125 C
   * - gm/id of four mirror families
     - the same run, gm over drain current
     - a (300.15 K / T) + b

Mismatch of a sample
--------------------

Each sample draws the area of every unit npn, the threshold of every mirror device and the value of every resistor. The sigmas are the kit's, measured at the corner by the model bench from 400 instances of a unit npn at fixed VBE (area), of a PMOS unit of 8 um by 12 um at a quarter of I_P and an NMOS unit of 40 um by 4 um at an eighth of I_P (VGS at fixed current, as a threshold offset), and of each resistor geometry (voltage at fixed current), with the kit's mismatch sections. A device's threshold sigma is its unit's, scaled by the square root of the unit's gate area over its own, with the gate areas read from the cells. A threshold offset changes a mirror's current by exp(gm/id (T) times the offset), so its error keeps the temperature dependence of gm/id. The npn group areas are the means of their unit draws.

Each sample is read at code 0 and 27 C, trimmed by the product's procedure (``hemcurve/trim.py``) from that reading, and swept from -40 to 125 C at its code. It passes when the trimmed output lies within 0.25 % of 1.000 V at 27 C and drifts 30 ppm/C or less by the box method. A reading outside the trim's reach fails its sample. The 10,000 samples are drawn with a fixed seed.

Results
-------

The figures below come from the model against the schematic, every cell from its schematic netlist, in the run ``signoff sim signoff/hemcurve.toml model --corner typical,slow_cold,fast_hot --schematic --samples 0 --out build/runs/model-schematic``. The second code is the one that the circuit's own reading trims to, or the top code where that is code 0, so the model is also compared at a code that no fit has seen.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - typical
     - slow_cold
     - fast_hot
   * - largest difference from the transistors, code 0 (mV)
     - 0.111
     - 0.097
     - 0.149
   * - largest difference, second code (mV)
     - 0.114 (code 1)
     - 0.111 (code -3)
     - 0.151 (code 5)
   * - largest difference of vref from the transistors' vref, both codes (mV)
     - 0.085
     - 0.067
     - 0.174
   * - largest unit npn VBE fit error, 5 nA to 500 nA (mV)
     - 0.43
     - 0.43
     - 0.43
   * - untrimmed sigma of VBG, model samples (mV)
     - 6.12
     - 6.11
     - 6.13
   * - samples out of the trim's reach (%)
     - 0
     - 0
     - 0.50
   * - worst residual after trim (%)
     - 0.205
     - 0.290
     - 0.264
   * - worst drift after trim (ppm/C)
     - 30.6
     - 30.0
     - 43.6
   * - trim yield, the model's (%)
     - 99.99
     - 99.98
     - 95.61

The vref difference holds the buffer's offset and gain error in the transistors as well as 3/5 of the model's vbg difference.

With hemcurve_core extracted, as in CI, the same bench gives 0.113 mV and a trim yield of 99.99 % at typical (``--corner typical --samples 0 --out build/runs/model``) and 0.150 mV and 95.57 % at fast_hot (``--corner slow_cold,fast_hot --samples 0 --out build/runs/model-extremes``). At slow_cold the whole circuit with the extracted core finds no operating point at code 0 from its settled power-up, so the bench fails there.

.. figure:: model_agreement.png

   The model's vbg less the transistors' without mismatch, at code 0 and at the second code, from ``make datasheet``.

The largest difference lies at -40 C at every corner, where Q3's current is smallest. The unit npn fit is worst at 5 nA and 125 C, below the currents that the circuit uses there. The model's untrimmed sigma of 6.1 mV compares with 5.38 mV from the transistors' 30 fixed seeds at typical, whose sigma is itself uncertain by about 13 %. The yield misses its row at fast_hot (Design failures in doc/).
