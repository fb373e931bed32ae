Design review
=============

The plan in hemcurve architecture was reviewed before design work began. Findings R1 to R9 were worked out as concrete failing cases against the plan and the PDK models, and C1 to C4 came from a second reading of the plan. A severity of "blocks" names the row that the case would fail. Figures in the failing cases are the hand calculations of the review. Figures in the last column come from signoff run signoff/hemcurve.toml, where hemcurve_core is simulated from its extracted layout and the other five cells from their schematics, or from the run that is named.

.. list-table::
   :header-rows: 1
   :widths: 5 28 12 30 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - The PDK gives every npn13G2 instance a 10 % sigma on IS whatever its size. With Q1 and Q2 drawn as one and eight instances, the untrimmed 3 sigma spread of VBG is about 4 %, beyond the trim reach.
     - blocks trim_range, trim_residual
     - Ratios are built from unit instances, 16 and 128 in hemcurve_core (4 and 32 as first planned, raised for D1) and 2 and 16 in each pair of hemcurve_stack. The trim procedure corrects its step for the error of the reading, because I_P scales both (``step_factor`` in ``hemcurve/trim.py``).
     - Trim bench, 30 seeds at typical (trim_residual, trim_range), and the pytest case with I_P 10 % high (``tests/test_trim.py``). Both rows are met. The 30 seeds spread the untrimmed VBG by 5.38 mV (10.3 mV with the 4:32 core), mean less 3 sigma of the reach margin is 1.316 %, and the worst residual is 0.094 %.
   * - R2
     - At the carry from -1 to 0 four switches close and one opens, which adds three switch resistances to the step. Weak switches at slow_cold, or a bench at the corner temperature, where the PTAT step grows, push the step past 0.2 %.
     - blocks trim_step
     - The switches are sg13_hv_nmos with w=140u l=0.45u ng=14, about 11 ohm at slow_cold against an 850 ohm LSB segment (1.3 %). The trim bench runs at 27 C with the process and supply of the corner.
     - Trim bench at every corner (trim_step), with step_pct, step_carry_pct and step_seven_eight_pct printed. Trim bench, 30 seeds at typical (trim_step_mismatch).
   * - R3
     - With vdda up and vdd_logic at 0, no input of a cross-coupled level shifter conducts, and the seven bits keep whatever the ramp left. The trim can land at -16 (VBG 2.9 % low) and sel at 11.
     - blocks clear_ok
     - A clear node in hemcurve_trim is held high until vdd_logic passes about 0.8 to 0.9 V and holds all seven shifter outputs low.
     - System bench with vdd_logic held at 0 for 100 us after the vdda ramp, at every corner (clear_ok).
   * - R4
     - Selecting IPTAT drives 0.5 to 1.3 uA into the 1 GOhm tester, which charges the pin to vdda. Selecting VBG next shares 30 pF at about 3 V with vbg and can reverse-bias an npn emitter by about 2 V.
     - blocks select_iptat, mux_reverse_vbe
     - The IPTAT test copy flows into an on-chip rppd load of about 500 kohm, which holds the pin near 0.5 V.
     - Mux bench at every corner (select_iptat, mux_reverse_vbe, mux_recovery).
   * - R5
     - ngspice turns a failed operating point into a short transient without an error. The psrr and loop benches would then judge a half-started or zero-current core, and a zero-current vbg hardly moves with vdda.
     - blocks supply_rejection, phase_margin
     - ``[spice] init`` sets ``optran 1 1 1 0 1u 0``, which turns the transient fallback off. The psrr and loop benches settle the circuit from a supply ramp, take nodesets from its last point, and fail when vbg at the operating point differs from the settled vbg by more than 2 mV.
     - psrr and loop benches at every corner (vbg_op_psrr, vbg_op_loop, both 0.97 to 1.03 V).
   * - R6
     - The emitter of Q2 rises from 0.34 V at -40 C to 0.61 V at 125 C. A collector clamp that falls with temperature leaves Q2 about 44 mV from saturation at 125 C, where saturation_margin is not run.
     - costs margin
     - The clamp gate vclamp is a diode-connected NMOS on base2, one VBE above emit2, so VCE of Q1 and Q2 stays near 0.7 V at every temperature.
     - Headroom bench at every corner (vce_q2_fast_hot, 0.4 V or more, and saturation_margin_corners). The crossings at ss, -40 C, 3.6 V and at ff, 125 C, 2.7 V are run by ``make crossings`` and recorded in doc/crossings.rst.
   * - R7
     - A planted fault with Q2 as 4 units, as first planned, moves VBG to 0.931 V, outside the trim reach. The trim procedure then fails and the drift bench exits with an error, which is not a catch.
     - blocks the fault runs
     - Faults are chosen to fail their rows by the figure. R7 drawn as rppd still trims and gives about 65 ppm/C, and an MSB segment at half its value fails trim_yield_pct.
     - The R7 fault (``tests/faults/r7_rppd.patch``, E1) trims at every corner and fails drift by its figure: 51.5, 47.2 and 54.0 ppm/C at typical, slow_cold and fast_hot on the extracted core. The MSB fault (``tests/faults/msb_half.patch``, rebuilt by cells/trim_netlist.py) lowers the untrimmed output by 8 LSB, and the model's trim yield falls to 95.06, 89.15 and 65.89 % (100.00, 99.83 and 98.32 % without it). The model still agrees with the faulty transistors within 0.155 mV, because it reads the ladder. signoff counts no catch while the yield row is open at fast_hot, so the fault is listed in signoff/pending.
   * - R8
     - The model as first planned used VT*ln 8 where the PDK gives NF*VT*ln 8 (NF about 1.018) and left the base current of Q2 out of R_PT. It would run 5.9 to 10.3 mV low from -40 to 125 C against a 1 mV row.
     - blocks model_agreement
     - NF is fitted from the core run and used on every VT*ln term. The base current of Q2, with beta(T), is added to the R_PT current.
     - Model bench, from the core run at each corner: delta VBE of the core over VT ln 8 fitted as 1.0232 at 27 C, rising by 1.71e-4 a kelvin, at every corner. The unit npn's fit gives NF 1.0234 at 27 C with TNF 1.78e-4, which rises by 1.82e-4 a kelvin. The model agrees with the transistors within 0.111, 0.107 and 0.149 mV at typical, slow_cold and fast_hot on the extracted core (at most 1).
   * - R9
     - The CI time table summed to 38.5 CPU-minutes rather than about 25, and it left out several benches and the analog configuration of the core.
     - minor
     - Corrected to about 41 CPU-minutes, under 20 minutes of wall time on 8 cores (hemcurve architecture, CI time).
     - The last clean-clone CI run of the drawn core's landing (pytest, both sign-off configurations with the R7 and Q2 faults) took 127.9 CPU-minutes and 19.9 minutes of wall time on 8 otherwise idle cores. With the model, its MSB fault, the register's bench, flow and fault and the rule script, the last clean-clone run took 160.9 CPU-minutes of user time and 29.2 minutes of wall time on 8 cores, of which the spec group took 19 minutes and the faults 10 (the MSB fault reruns the model bench at three corners, one after another). On 2 cores that is about 80 minutes, against the aim of about 30. The 30 trim samples (about 100 s each) and the 10 drift samples (about 250 s each, twelve power-ups) take about half of it, and the model bench about 5 CPU-minutes a corner, mostly its two sweeps of the whole circuit. The dc walk cut the drift bench's sweep at the three corners, and it agrees with a fresh power-up within 0.44, 0.45 and 0.47 uV at every 5 C point of typical, slow_cold and fast_hot (Studies page in doc/), but a mismatch sample still needs its power-ups, and the operating point from nodesets alone takes longer than one power-up.
   * - C1
     - The crossings vary supply and temperature against the transistor corners only. Resistor corners against transistor corners and the skewed processes sf and fs are never run.
     - costs margin
     - These cases are run outside CI with ``make crossings`` on the startup, headroom and loop benches.
     - ``make crossings`` runs startup, headroom, loop and system at eight crossings and records them in doc/crossings.rst. Its first runs found Q13's cascode and the PMOS mirrors in triode at 125 C, 84 mV of margin at ss with bcs passives and 32 mV on a PMOS cascode at ff with wcs passives, all fixed in the core. The loop bench now walks the temperature to the sf and fs crossings at 125 C where the direct operating point fails (D4). On the extracted core every crossing meets its rows, the thinnest being 100.75 mV of saturation margin at ff_hot_wcs.
   * - C2
     - Drift and DC supply rejection are judged on the schematic. Wiring of the drawn core can move both.
     - costs margin
     - The core is drawn (layout/core.py), and every bench of signoff/hemcurve.toml simulates its extracted netlist with capacitance.
     - Drift 4.917, 12.068 and 15.663 ppm/C and DC supply rejection 100.20, 96.49 and 74.20 dB at typical, slow_cold and fast_hot on the extracted core, against 4.918, 12.061 and 15.669 ppm/C and 100.50, 96.65 and 74.19 dB with the core's schematic (``signoff sim signoff/hemcurve.toml drift psrr --schematic``). The wiring moves neither figure by more than 0.3 dB or 0.01 ppm/C.
   * - C3
     - The LSB scales with I_P. Under mismatch a sample with high I_P can step by more than 0.2 % although the typical step passes.
     - blocks trim_step
     - The nominal LSB is 1.714 mV (0.171 %) at typical. A project row holds step_pct to 0.2 % in every mismatch sample, where the worst sample steps by 0.198 %. A larger LSB would widen the reach, but that sample would then step by more than 0.2 %.
     - Trim bench, 30 seeds at typical (trim_step_mismatch).
   * - C4
     - The mux bench never connected a discharged tester to vbg. The first select after power-up shares 30 pF at 0 V with vbg and was not measured.
     - blocks mux_recovery
     - The mux bench starts with sel at 00 and the pin at 0 V, selects 01, then steps through 11, 01, 10, 01, 00, 01. reverse_vbe_max_v and recovery_us include the first step.
     - Mux bench at every corner (mux_reverse_vbe, mux_recovery).

Review of the first landing and of the drawn-core plan
------------------------------------------------------

The landed schematic circuit was reviewed with runs at seeds, corners and crossings that CI does not use (D1 to D6), and the plan for the drawn core was reviewed before it was drawn (E1 to E4). Figures named "extracted" simulate hemcurve_core from its extracted layout and the other five cells from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 28 12 30 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - D1
     - The 30-seed trim run left a reach margin (mean less 3 sigma) of 0.105 % and a worst step of 0.198 %, and other seed sets passed or failed the reach row.
     - costs margin on trim_range and trim_step_mismatch
     - The breakdown by device group (Mismatch breakdown in doc/) was first run on an 8:64 core, with 30 seeds at typical on the schematic. Of 7.54 mV in all, the core npn gave 6.48 mV, the stack sinks and their references 2.98 mV, the stack npn 2.97 mV and the core MOS 1.02 mV. Q1:Q2 went to 16:128 units and the stack sinks and references to 40 um by 4 um fingers, which cut the two largest terms by about the square root of 2 and by 2.
     - Trim bench, CI's 30 seeds at typical, extracted: untrimmed sigma 5.38 mV (10.3 mV before), reach margin mean less 3 sigma 1.316 % (0.105 % before), worst step 0.1881 % (0.198 % before), worst residual 0.094 %. The trim bench over 10 seeds other than CI's gave a reach margin (mean less 3 sigma) of 1.314 % at slow_cold and 0.060 % at fast_hot, with a worst step of 0.186 % (Studies page in doc/). A rerun of the breakdown on the final core was stopped for time after two groups (30 seeds, schematic): all devices 5.63 mV (29 samples, sample 2 found no initial operating point at -40 C) and the core npn 3.86 mV, against 7.54 and 6.48 mV on the 8:64 core. The Mismatch breakdown page holds the 8:64 run.
   * - D2
     - One trim did not restore the slope of a mismatch sample, with drift from 3.9 to 21.8 ppm/C on 20 seeds at typical.
     - blocks drift under mismatch
     - The breakdown gives the residue after a PTAT trim of each group. On the 8:64 core the stack sinks left 0.61 mV at -40 C and 0.97 mV at 125 C, the core MOS 0.19 and 0.37 mV, and the output MOS 0.39 mV at -40 C, against 0.24 and 0.05 mV for the core npn, so the weak-inversion offsets of the sinks were the largest non-PTAT term. Their longer fingers halve it. A project row drift_mismatch holds drift over 10 fixed seeds at typical, and ``make drift-mismatch`` runs 30 seeds at every corner.
     - drift_mismatch, extracted: 5.26 to 15.00 ppm/C over the 10 seeds (at most 30). ``make drift-mismatch``, 30 seeds at each corner, extracted: worst 21.6 ppm/C at typical (mean 9.6) and 29.0 at fast_hot (29 of 30 seeds in the study, the thirtieth 24.5 ppm/C when run alone), but seed 16 at slow_cold gave 30.4 ppm/C, over the limit, with a slope after trim of -31.4 uV/C. The spread of the slope after trim (about -22 to +14 uV/C at typical) adds to the corner slopes of D3, so D2 stays open at the extreme corners; it is not a row of the specification's table, and it bears on the model's trim yield, which counts 30 ppm/C.
   * - D3
     - After one trim the corner curves were close to straight lines of opposite sign, 11.4 ppm/C at slow_cold and 15.3 at fast_hot.
     - costs margin on drift
     - The drift bench was run with one corner section changed at a time from typical (``make corner-split``, extracted). Against -1.32 uV/C at typical, the resistor section moves the slope after trim by +6.5 uV/C at res_bcs and -6.8 at res_wcs, the HBT section by -3.8 at hbt_wcs and +1.1 at hbt_bcs, the MOS section and the supply by under 0.5. The resistor term is the ratio of rhigh R7 to rppd R2 in I_C/I_P: rhigh moves by about 25 % between sections and rppd by about 10 %, which shifts the stack's curvature term that the PTAT trim cannot follow. It is the kit's spread of one resistor type against the other, so the typical slope was centred (-1.3 uV/C), which splits the corner slopes evenly. At slow_cold the terms add to -10.0 uV/C against -11.3 measured; at fast_hot they add to +7.2 against +12.3, so the fast sections also interact, through the larger trim code there.
     - Drift bench, extracted: 4.92, 12.07 and 15.66 ppm/C at typical, slow_cold and fast_hot, and the split on the Studies page in doc/.
   * - D4
     - The clamp loop's phase margin was not measured at the sf and fs crossings at 3.6 V and 125 C.
     - leaves stability unshown at two crossings
     - Where the operating point from the nodesets fails, the loop bench powers up 25 C nearer room temperature and walks the temperature to the corner in 1 C dc steps. At typical the walk gives the same margin as the direct route to within 1e-7 degrees.
     - ``make crossings`` on the extracted core: 75.9 degrees at sf_hot and 76.3 at fs_hot (ICTAT loop 83.8 at both), where the operating point from the nodesets now converges directly, so the walk was not needed there. Recorded on the Crossing corners page in doc/.
   * - D5
     - The headroom bench probed devices by instance name, which the extracted netlist renumbers.
     - blocks saturation_margin on the extracted core
     - Each saturated device's VDS is read from the nets of its terminals, and its VDSAT from a shadow device of the same model and size driven from those nets (``hemcurve/margins.py``), which holds on the extracted netlist.
     - Headroom bench, extracted: 182.8, 139.1 and 116.1 mV at typical, slow_cold and fast_hot (at least 100).
   * - D6
     - The headroom bench's device list missed MP13 and MP48.
     - leaves two devices unjudged
     - One device list (``hemcurve/devices.py``) names every mirror, cascode and npn, with every other MOS exempted by pattern and reason. The headroom, startup and mux benches take it, and pytest fails when a device of a cell is in no list.
     - Headroom bench at every corner, ``tests/test_devices.py``.
   * - E1
     - The R7 fault with R7's own length drove VBG out of the trim's reach and crashed the drift bench.
     - blocks the R7 fault
     - The fault is an rppd of the same resistance at 27 C (w=1u, l=4969u).
     - Its run in signoff run, extracted: it trims at code 1, -2 and 3 and fails drift at 51.5, 47.2 and 54.0 ppm/C at typical, slow_cold and fast_hot.
   * - E2
     - Benches probed devices by name and nets that move to hemcurve_ictat.
     - blocks saturation_margin on the extracted core
     - As D5. The ICTAT branch is its own cell, hemcurve_ictat, and the benches probe its nets there. One run at typical before and after the split printed the same figures in every bench (drift 2.5729 ppm/C, psrr 99.031 dB, phase margin 107.32 degrees, trim step 0.17852 %, VBG 0.99967 V).
     - Every bench at every corner on the extracted core.
   * - E3
     - The plan's equation was not the circuit: R_PT carries 2 I_P, the pedestal R8 adds about 198 mV, the stack's ratio is 32 I_P/(3 I_P + 2 I_C), and Q3 carries I_P less its divider's current, so a model that biased Q3 at a fixed share of I_P was 2.1 mV off at -40 C.
     - blocks model_agreement and the model's trim yield
     - The model (model/hemcurve.va) takes the circuit's equation. R_PT carries both emitter currents, the pedestal carries its feed and the first dense emitter, the stack is solved from the top with each mirror's ratio to I_P (or I_C) measured in the whole circuit over temperature, and Q3 is solved by bisection at the e3 sink less the divider current. The ladder's segments come from the whole circuit stepped through all 32 codes. Agreement is checked from -40 C, where Q3's current is smallest, at code 0 and at a second code.
     - Model bench at every corner, extracted: the largest difference lies at -40 C, 0.111, 0.107 and 0.149 mV at typical, slow_cold and fast_hot, and 0.108, 0.107 and 0.148 mV at codes 15, -4 and 4. pytest fits known curves (tests/test_model.py).
   * - E4
     - The untrimmed output moves by about ±0.72 % at slow_cold and fast_hot, which 5 bits at steps under 0.2 % could not cover with 3 sigma of mismatch.
     - blocks model_trim_yield at the extreme corners
     - The corner shift comes from the HBT section (+0.70 % at hbt_wcs, -0.54 % at hbt_bcs, extracted), and the spread no longer grows at any corner section (untrimmed sigma 4.6 to 4.7 mV over 10 seeds at each of nine split corners). With the spread of D1 cut, the reach covers the shift plus 3 sigma at both extremes, with little to spare at fast_hot.
     - Trim bench, extracted: untrimmed VBG 1.00698 V at slow_cold and 0.99351 V at fast_hot, reach margin 2.04 and 1.93 % without mismatch. The model's trim yield over 10,000 samples is 100.00, 99.83 and 98.32 % at typical, slow_cold and fast_hot, with 0.10 % of the samples out of reach at fast_hot and none elsewhere. The reach now holds, but at fast_hot drift after trim fails 1.6 % of the samples, so the row stays open there (Design failures in doc/).

Review of the buffered-output plan and of the first command
-----------------------------------------------------------

The plan of the buffered output and of the slope after trim was reviewed before the buffer was designed (B1 to B5), and the README's first command was tried from a fresh clone (G8). Figures named "sim" come from ``signoff sim signoff/hemcurve.toml`` at the named corners, runs of 2026-12-26, with hemcurve_core extracted and the other six cells from their schematics. Figures named "CI" come from the clean-clone CI run of 2026-12-26 that the README's Results table gives.

.. list-table::
   :header-rows: 1
   :widths: 5 28 12 30 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - B1
     - A PMOS pair on a simple NMOS mirror cannot drive a PMOS output, because its output never rises above the pair's sources, about 1.35 V, while the output PMOS needs its gate about one VSG below vdda.
     - blocks function_vref_typical and function_vref_corners
     - The first stage is a PMOS-input folded cascode with NMOS folding sinks and cascodes, and it drives a PMOS common-source output with a 0.75 uA NMOS sink. The plan's cascoded PMOS mirror load left no room for out1 at fast_hot, where the output PMOS needs only 0.47 V of VSG, and the load's cascode went into triode (-29 mV of saturation margin, sim at fast_hot). The load is a simple mirror of 8 um by 24 um devices, whose own output resistance gives the first stage 57 dB at fast_hot.
     - System bench at every corner (function_vref_typical, function_vref_corners); startup bench (supply_current); headroom bench, the buffer's devices in the device list (saturation_margin_corners).
   * - B2
     - The divider takes 0.25 uA through vbg's 29.5 kohm source resistance and pulls vbg down by 0.74 %, a fixed share that scales the zero-slope voltage, so a trim to 1.000 V adds PTAT.
     - blocks drift at fast_hot, costs the stretch row
     - R5 went from 117 um to 96 um (k from about 0.034 to 0.028). The drift bench at typical, sim, gave a slope after trim of +22.6 uV/C (code 4, drift 25.9 ppm/C) with the divider and the old R5, and -2.2 uV/C (code 1, drift 4.60 ppm/C) after the change, against -1.3 uV/C before the buffer.
     - Drift bench at every corner with vbg loaded by the divider (drift, vref_drift).
   * - B3
     - Only the first stage's own gain divides the output PMOS's gate swing over the load range, so a weak first stage misses the 0.5 mV load regulation.
     - fails buffer_load_regulation
     - The folded cascode's first stage is held to at least 47 dB at every corner by a project row.
     - Buffer bench at every corner (buffer_first_stage, buffer_load_regulation). CI: 73.3, 84.1 and 59.6 dB, and 0.031, 0.010 and 0.160 mV at typical, slow_cold and fast_hot.
   * - B4
     - An offset sigma of 1 mV uses the whole 0.5 % residual budget of vref at 3 sigma.
     - risks vref_residual_mismatch
     - The input pair is 40 um by 20 um, the folding sinks two 4 um by 40 um units a side with 0.1 V of rhigh degeneration each, and the load mirror 8 um by 24 um with 0.05 V. The first sizing (a 20 um by 10 um pair, no degeneration) gave 0.84 mV over 10 samples of the buffer bench and 0.68 mV over 100 seeds of the buffer alone on ideal bias, and this one gives 0.47 mV over the same 100 seeds (Design failures in doc/).
     - Trim bench, 30 seeds at typical (vref_residual_mismatch, and buffer_offset_mismatch on the sigma of vref less the divider's tap). CI: offset sigma 0.614 mV, worst vref residual 0.247 %.
   * - B5
     - The stack sinks stand on R8's drop and take at most about 30 mV of degeneration, so the slope budget of the mirrors must come mostly from area.
     - blocks saturation_margin at slow_cold, or else the slope budget
     - Not built yet. It belongs to the work on the slope after trim, which stays open with model_trim_yield in signoff/pending.
     - Not run.
   * - G8
     - ``make`` in a fresh clone built no layout, printed every row as not measured and exited 0, because a script re-parsed signoff's printout and dropped its exit status.
     - blocks the main command on a fresh machine
     - ``make`` builds the register, the model and the layout and runs ``signoff sim`` at typical directly, so its rows, closing line and exit status reach the user, and a missed or unmeasured row fails it. The script is gone.
     - ``.ci/run`` runs ``make`` in the clean clone before ``make test``. In the clean-clone CI run of 2026-12-26 every row of ``make`` was met at typical. That run took 65.2 minutes of wall time and 376 CPU-minutes on 8 cores, over the aim of 35 minutes: ``make`` about 5 minutes, the spec group of signoff/hemcurve.toml 41.8 minutes and its faults 17.7 minutes. With the buffer in the circuit each of the 10 drift mismatch samples took 8 to 9 minutes (about 4 before), the model bench 15 to 17 minutes a corner in that run (about 5 CPU-minutes before), and the MSB fault reruns the model bench at the three corners. The cause of the slower power-ups and sweeps was not found in this landing.

Review of the buffered output's landing and of the follower plan
----------------------------------------------------------------

The landed buffer was run outside CI at its load and supply extremes, at supply steps and code loads and at held-out seeds (H1 to H9), and the plan that replaced its output stage with an NMOS follower was then reviewed by hand (K1 to K4). Figures named "CI" come from the clean-clone CI run of 2026-12-26 that the README's Results table gives, with hemcurve_core extracted (selft=0 on its npn units) and the other six cells from their schematics, at typical, slow_cold and fast_hot in that order.

.. list-table::
   :header-rows: 1
   :widths: 5 28 12 30 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - H1
     - vref followed vdda above the first buffer's loop bandwidth, about 1 dB of rejection near 40 kHz, and a 2.7 to 3.6 V supply step with a 10 us edge lifted vref by 631 mV at slow_cold, because the Miller capacitor tied the output PMOS's gate to vref.
     - fails a buffered reference in use
     - The output is an NMOS source follower with its drain on vdda and 14 pF from its gate to vss, through a 150 kohm zero near the follower's pole at 50 pF and no load. The 0.6 pF capacitor from vdda to out1 is gone.
     - psrr bench at 0 and 10 uA with 10 and 50 pF (vref_supply_rejection, vref_supply_rejection_10k, vref_supply_rejection_min); line bench at the same loads (vref_line_peak, vref_line_settle). CI: vref's rejection worst of the four loads 102.7, 105.0 and 82.4 dB at 1 Hz, 42.8, 42.3 and 43.3 dB at 10 kHz, and at least 33.7, 31.8 and 34.5 dB from 1 Hz to 10 MHz; after a 1 us step between 2.7 and 3.6 V vref peaks 2.08, 2.03 and 2.09 % away and is within 0.36, 0.60 and 0.23 % 20 us after the edge, following vbg's own glitch of 6.8, 8.9 and 5.0 % through the tap.
   * - H2
     - vref missed its 1 % start-up at slow_cold with 10 uA (1.78 %), because the hold released at 16.6 us and the first stage slewed at about 20 mV/us.
     - fails vref_startup inside vref's load range
     - The hold's pull-down wins as nbias rises and releases by 9 us at every corner, out1 is parked at the follower's threshold, and a slew boost that acts only while vref is more than about 45 mV below the tap lifts out1 at about 50 mV/us. The start-up bench runs the four loads and takes the worst.
     - startup bench (vref_startup). CI: 0.058, 0.263 and 0.024 % from 50 us after the ramp, the worst of the four loads.
   * - H3
     - The input pair's gate charge kicked the tap during the release, and vref overshot by 0.5 to 1.1 % while the README said it never did.
     - costs the start-up margin, a false claim
     - The pair went to 20 um by 10 um, a quarter of the area, with the 5 pF tap kept, and the boost pair sits in a well on vdda so that its fading tail does not pull the tap (Design failures in doc/). The compensation's zero keeps the slew from ending in an overshoot with no load and 50 pF, which it did at the ss_cold_bcs crossing and at 100 us and 1 us ramps before the zero (Design failures in doc/). The README now gives the overshoot as measured. A row holds it to 0.5 %, the architecture's budget.
     - startup bench, four loads (vref_overshoot). CI: overshoot 0, 0 and 0.0003 %. Outside CI, ``make ramps`` gives 0.037 % at a 100 us ramp and 0.127 % at a 1 ms ramp at slow_cold and 0 % at a 1 us ramp at fast_hot (Studies page in doc/).
   * - H4
     - After a trim code load vref recovered slowly from vbg's glitch, within 1 % only 23.5 to 35.4 us after the carry from -1 to 0, and no row measured it.
     - no row on a code load at every power-up of a trimmed part
     - The system bench loads code -1, which flips every trim bit from reset, and a row holds vref's error from 50 us after the load to the end of the run at the four loads. The follower recovers at its sink's rate into 50 pF.
     - system bench through the row's four loads (vref_code_load). CI: 0.038, 0.076 and 0.006 % at the worst load, the second load (the carry back to code 0) the larger at every corner.
   * - H5
     - vref_startup and the headroom bench ran no DC load, psrr ran only 50 pF and no load, vref's DC rejection was read at 10 Hz on a 20 dB a decade slope, and trim.vref_residual_pct was vbg at the trimmed code times the code-0 ratio.
     - hides H1 and H2
     - Every vref row is judged at the worst of its loads. DC rejection is read at 1 Hz. The trim bench reads vref at the trimmed code, in its window where two readings 5 us apart agree within 50 uV and from a power-up at that code where they do not.
     - startup, headroom, psrr, buffer (0, 1 and 10 uA), line, system and trim benches. CI: as in H1 and H2; vref residual after the vbg trim 0.341 % worst over the 30 seeds, read at the trimmed code.
   * - H6
     - The drift bench read each mismatch power-up at 60 us, while vref at slow_cold was still in its overshoot, so held-out seeds read 24 to 43 ppm/C of vref drift against 4.4 to 21.0 settled.
     - a figure that measured settling, not drift
     - Every power-up is read twice, 10 us apart, and runs on in the same transient, at most eight times, until vbg and vref move by 10 uV or less. Mismatch samples now take the dc walk in 1 C steps, because the operating point from the settled nodesets converges under mismatch (H7).
     - drift bench, drift_mismatch at typical in CI, ``make drift-mismatch`` at slow_cold (Studies page in doc/). CI: drift_mismatch 15.56 ppm/C worst over 10 seeds at typical. ``make drift-mismatch`` at slow_cold, 30 seeds: vref 4.78 to 29.20 ppm/C, vbg 4.66 to 30.86 ppm/C with seed 16 over 30 (H8).
   * - H7
     - The psrr bench found no operating point at typical and 2.7 V, and plain Newton failed at 3.3 V as well.
     - a datasheet figure missing, fragile small-signal benches
     - The cause was the core's 112 dummy npns, whose base and emitter are one net. ngspice starts every npn as if it conducted, and an off npn13G2 then never settles. They are marked off before every operating point, and gmin stepping stays the fallback with a step factor of 3.
     - psrr, loop, buffer and drift at every corner, and psrr at typical with 2.7 and 3.6 V in the datasheet's runs. CI: plain Newton from the nodesets at every corner; in the datasheet's supply run at typical vbg's rejection is 88.9, 100.2 and 86.5 dB and vref's 94.7, 102.7 and 87.7 dB at 2.7, 3.3 and 3.6 V.
   * - H8
     - On held-out seeds at fast_hot the slope after trim has a mean of +15.7 uV/C and a sigma of 7.5 uV/C, and one sample in fifteen drifts over 30 ppm/C.
     - fails the drift limit for about one part in twenty at fast_hot
     - Not mended here. It belongs to the work on the slope after trim, and model_trim_yield stays in signoff/pending.
     - model_trim_yield, ``make drift-mismatch``. CI: model_trim_yield 99.99, 99.98 and 95.61 %, pending.
   * - H9
     - The extraction of the drawn core dropped the schematic's selft=0, so its 256 npn units ran with self-heating and every schematic npn without it.
     - the extracted and schematic cores were not the same model
     - ``make extracted`` takes Magic's netlist from ``signoff extract`` and writes it again with selft=0 on every npn13G2 (layout/selft.py), and signoff/hemcurve.toml simulates that netlist through the cell's ``extracted`` key. Every npn of the whole circuit now runs without self-heating, and the kit's warning on its temperature function is gone from the logs.
     - every bench of signoff/hemcurve.toml; tests/test_selft.py. CI: every bench of signoff/hemcurve.toml on the selft=0 netlist.
   * - K1
     - With out1 held at vss, out1 must rise about 1.4 V at slow_cold before vref settles, the first 0.7 V before vref moves at all.
     - blocks vref_startup at slow_cold
     - The hold parks out1 at the follower's threshold through a switched diode-connected replica of the follower, fed by a few uA during the hold so that it charges the compensation capacitor.
     - startup bench at every load, slow_cold. CI: the hold releases by 9 us, and vref's start-up error from 50 us after the ramp is 0.263 % at slow_cold at its worst load.
   * - K2
     - A lower first-stage transconductance for slew raises the offset over its budget, and the simple load mirror adds a systematic 0.2 to 0.35 mV.
     - blocks buffer_offset_mismatch
     - The transconductance stays. The slew comes from the boost, which has no static current, and the load is a self-biased cascode mirror, which fits under out1 at 2.7 V.
     - trim bench over 30 seeds (buffer_offset_mismatch, vref_residual_mismatch). CI: offset sigma 0.713 mV, vref residual 0.341 % worst, first stage 110.7, 114.3 and 87.6 dB.
   * - K3
     - With 10 uA on vref in the start-up bench the supply-current row would read about 22.8 uA.
     - blocks supply_current or hides the worst start-up
     - vref's figures are the worst of the four loads, and the supply current comes from the no-load case alone.
     - startup bench (supply_current, vref_startup). CI: supply current 12.76 uA at typical with no load on vref.
   * - K4
     - A divider stiff enough to absorb the pair's kick costs 0.6 to 1.4 uA and moves vbg, a slower tap takes too long, and a lower gm/Id doubles the kick.
     - blocks the overshoot budget and the start-up time
     - A smaller pair. At a quarter of the area its own offset doubles to about 0.45 mV and its kick falls by four. The tap keeps 5 pF, because 10 pF left vref 0.2 % low 60 us after the ramp at slow_cold.
     - startup bench (vref_overshoot, vref_startup). CI: overshoot 0, 0 and 0.0003 %, start-up error 0.058, 0.263 and 0.024 %.

The clean-clone CI run of 2026-12-26 that these figures come from took 31.9 minutes of wall time and 178 CPU-minutes (user and system time of ``.ci/run`` and everything it started, from ``/usr/bin/time``) on an idle machine of 8 cores: ``make`` at typical about 3 minutes, pytest and the core's configuration under 1, the spec group of signoff/hemcurve.toml 19.0 and its faults 9.3. The last landing took 187 CPU-minutes on such a machine. The load cases add power-ups to the start-up (four a corner), headroom (two), line (four) and system benches (five runs a corner through the code-load row's loads). Against them, the settled power-ups of the small-signal benches, the drift bench's power-ups, the trim and ladder code steps and the headroom bench run at a 1 us step limit, the mux bench at 500 ns, the register's clock runs only around its loads, and the drift bench's mismatch samples take the dc walk. The six trim samples that need trtol=1 rerun their code steps, about 11 CPU-minutes. CI stays over the aim of about 150 CPU-minutes, which would give about 90 minutes on a machine of 2 cores.

Review of a code load during the start-up
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 12 30 25

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - L1
     - Code 15 or -1 loaded right after reset kept vbg oscillating at slow_cold, 3.6 V.
     - fails the start-up row
     - Slower switch opening edges; a keep pair holds the clear released while vdd_logic is up.
     - power_up_code bench (startup_code_load, clear_after_load).
