Design review
=============

The plan in hemcurve architecture was reviewed before design work began. Findings R1 to R9 were worked out as concrete failing cases against the plan and the PDK models, and C1 to C4 came from a second reading of the plan. A severity of "blocks" names the row that the case would fail. Figures in the failing cases are the hand calculations of the review. Figures in the last column come from the schematic in signoff run signoff/hemcurve.toml, or from make crossings where that is named.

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
     - Ratios are built from unit instances, 4 and 32 in hemcurve_core and 2 and 16 in each pair of hemcurve_stack. The trim procedure corrects its step for the error of the reading, because I_P scales both (``step_factor`` in ``hemcurve/trim.py``).
     - Trim bench, 30 seeds at typical (trim_residual, trim_range), and the pytest case with I_P 10 % high (``tests/test_trim.py``). Both rows are met, with little margin. The 30-seed run spreads the untrimmed VBG by about 1 %, more than the 0.7 % of hemcurve architecture, Budgets, because the MOS mirrors add to the npn units' 6 to 8 mV. Mean less 3 sigma of the reach margin is 0.105 %, and the worst residual is 0.119 %.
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
     - Pending, the faults are not built yet.
   * - R8
     - The model as first planned used VT*ln 8 where the PDK gives NF*VT*ln 8 (NF about 1.018) and left the base current of Q2 out of R_PT. It would run 5.9 to 10.3 mV low from -40 to 125 C against a 1 mV row.
     - blocks model_agreement
     - NF is fitted from the core run and used on every VT*ln term. The base current of Q2, with beta(T), is added to the R_PT current.
     - Pending, the model is not built yet.
   * - R9
     - The CI time table summed to 38.5 CPU-minutes rather than about 25, and it left out several benches and the analog configuration of the core.
     - minor
     - Corrected to about 41 CPU-minutes, under 20 minutes of wall time on 8 cores (hemcurve architecture, CI time).
     - Pending until the first full CI run records its time.
   * - C1
     - The crossings vary supply and temperature against the transistor corners only. Resistor corners against transistor corners and the skewed processes sf and fs are never run.
     - costs margin
     - These cases are run outside CI with ``make crossings`` on the startup, headroom and loop benches.
     - ``make crossings`` runs startup, headroom, loop and system at eight crossings and records them in doc/crossings.rst. Its first runs found Q13's cascode and the PMOS mirrors in triode at 125 C, 84 mV of margin at ss with bcs passives and 32 mV on a PMOS cascode at ff with wcs passives, all fixed in the core. At the sf and fs crossings at 125 C the small-signal benches find no operating point from the settled nodesets, which stays listed.
   * - C2
     - Drift and DC supply rejection are judged on the schematic. Wiring of the drawn core can move both.
     - costs margin
     - None yet, because the core has no layout. The rule is kept for the analog configuration of the drawn core.
     - Pending until the core is drawn.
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
