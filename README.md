# hemcurve

hemcurve is a curvature-compensated 1.000 V bandgap reference for an automotive sensor interface on IHP SG13G2. Its core needs no amplifier, runs from 2.7 to 3.6 V on sg13_hv devices with npn13G2, rppd, rhigh and cap_cmim, and is trimmed once at 27 C by a 5-bit code that sets its PTAT weight. A buffer gives a second output, vref = 0.6 vbg, that drives up to 10 uA and 50 pF. The IP draws about 12.8 uA at typical. A test-access register on the 1.2 V logic supply loads the code and a test-mux select.

## Principle

A 1:8 npn pair (Q1 of 16 units, Q2 of 128 units with R2 in its emitter, ringed by 112 dummy units) is clamped to equal collector currents by a self-biased folded-cascode PMOS mirror whose gain node drives a source follower onto the common base (base2). This sets I_P = NF VT ln 8 / R2. The PTAT current returns through the trim ladder, R3 and R4 into the top of a stack of three delta-VBE pairs (2 and 16 units each), which sits on an rppd pedestal R8. The pairs are fed with I_P and sunk with a mix of I_P and the flat ICTAT current I_C = VBE(Q13)/R7 (rhigh), so their ratio moves with temperature and their VT ln term cancels the curvature of VBE. The output divider R5/R6 across Q3 takes a fraction k of one VBE off base2:

    VBG = VBE(Q1) + (2 R_PT + R8)/R2 * NF VT ln 8 + sum over the three pairs of NF VT ln(8 I_A / I_B) - k VBE(Q3)
    R_PT = R_trim(code) + R3 + R4,   k = R5 / (R5 + R6) = 0.028

Every resistor in a ratio is rppd, so the ratios carry no resistor TC. The zero-slope voltage of the kit's npn13G2 lies near 1.0 V, so k is small (see Design failures in doc/).

The buffer divides vbg by an rppd divider of five 0.8 Mohm units, tapped at 3/5, with 5 pF of cap_cmim on the tap. The divider draws 0.25 uA through vbg's 29.5 kohm source resistance, a fixed share of vbg at every temperature, so k is centred for the loaded vbg. A unity-gain amplifier follows the tap. Its first stage is a PMOS-input folded cascode (a 20 um by 10 um pair, NMOS folding sinks with 0.1 V of rhigh degeneration, a self-biased cascode PMOS load), and its output out1 drives the gate of an NMOS source follower whose drain is on vdda and whose source is vref, with a 0.75 uA NMOS sink. 14 pF of cap_cmim from out1 to vss, through a 150 kohm rppd, sets the dominant pole and puts a zero near the follower's output pole at 50 pF and no load, and supply ripple reaches vref only through the follower's output conductance. The bias currents are cascoded copies of I_P. Until the folding sinks' bias is up, a hold keeps vref at vss and parks out1 at the follower's threshold through a switched diode-connected replica of the follower, and it releases by the end of the 10 us ramp. A slew boost then pulls extra current through the load's diode side while vref is more than about 45 mV below the tap. Its tail fades with a 0.5 pF timer after the release, so it draws no current once vref is up.

## Block diagram

```
   startup -------------------------- kick ------------------------------+
     | pulls pbias, pbias_c low at power-up, senses base2                 |
     v                                                                    v
   core (drawn) --pbias, pcasc--+--> ictat --pbias_c, pcasc_c--> stack   output --> vbg
   Q1:Q2 16:128, R2, mirrors,   |    Q13, Q14,                   3 pairs, Q3, R5, R6,
   follower, clamp              |    R7, R1c                     sinks,   R3, R4
     |   |                      |                                pedestal  ^  ^  |
     |   +--base2---------------|-----------------------------------+------+  |  |
     |                          +--pbias, pcasc--> stack, output, trim        |  | ptap
     | emit2                                           stack --vptat--------->+  v
     +------------------------------------------------------------------------> trim --> test
                                          vdd_logic, trim[4:0], sel[1:0] -->  ladder, shifters,
                                                                              clear, mux, iptat copy
   core --pbias, pcasc--> buffer <-- vbg
                          divider 3/5, tap filter, folded cascode,
                          NMOS follower, compensation at out1, hold, slew boost -----> vref
```

## Ports

| port | dir | level | use |
|---|---|---|---|
| vdda | supply | 2.7 to 3.6 V | analog supply |
| vss | ground | 0 | |
| vdd_logic | supply | 1.08 to 1.32 V | low side of the level shifters |
| trim0..trim4 | in | vdd_logic | two's-complement code, 0 is nominal, -16 to +15 |
| sel0, sel1 | in | vdd_logic | 00 off, 01 vbg, 10 vptat, 11 IPTAT |
| vbg | out | 1.000 V | unbuffered, for a MOS gate of at most 0.1 pF |
| vref | out | 0.600 V | buffered, 0 to 10 uA DC into vss and 10 to 50 pF |
| test | inout | 0 to 1.1 V | analog test pin, isolated when sel is 00 |

## Results

Every figure below comes from the last clean-clone CI run of 2026-12-27 (`.ci/run`, which calls `make` and then `make test`): `signoff run signoff/hemcurve.toml`, and `signoff run signoff/hemcurve_core.toml` for the two core rows. In the first configuration hemcurve_core is simulated from its extracted layout (capacitance only) and the other six cells from their schematic netlists, which the source column calls "extracted core". Mismatch rows take the 30 fixed seeds at typical, drift_mismatch 10. The model rows come from the Verilog-A model with parameters fitted to block runs on the extracted core at each corner, and the trim yield is the model's, over 10,000 samples.

| row | limit | typical | slow_cold | fast_hot | source | status |
|---|---|---|---|---|---|---|
| drift after trim at 27 C (ppm/C) | at most 30 | 4.60 | 11.98 | 14.81 | extracted core | met |
| drift after trim, 10 mismatch seeds (ppm/C) | at most 30 | 15.56 worst | | | extracted core | met |
| supply current, buffer included, no load on vref (uA) | at most 14 | 12.76 | | | extracted core | met |
| DC supply rejection (dB) | at least 45 | 100.2 | 96.6 | 74.3 | extracted core | met |
| start-up error from 50 us after the ramp, worst load (%) | at most 1 | 0 | 0.0003 | 0 | extracted core | met |
| largest npn VCE, ramp and settled, worst load (V) | at most 1.5 | 0.99 | 1.09 | 0.81 | extracted core | met |
| clamp-loop phase margin (deg) | at least 45 | 78.7 | 81.4 | 73.6 | extracted core | met |
| saturation margin, buffer included, 0 and 10 uA on vref (mV) | at least 100 | 157.4 | 139.1 | 113.9 | extracted core | met |
| residual after trim, 30 seeds (%) | at most 0.25 | 0.096 worst | | | extracted core | met |
| trim reach margin, mean less 3 sigma (%) | at least 0 | 1.233 | | | extracted core | met |
| largest trim step (%) | at most 0.2 | 0.181 | 0.180 | 0.180 | extracted core | met |
| largest trim step, 30 seeds (%) | at most 0.2 | 0.189 worst | | | extracted core | met |
| tester reading error (mV) | at most 0.5 | 0.058 | 0.065 | 0.059 | extracted core | met |
| VBG shift, vptat selected (mV) | at most 0.5 | 0.022 | 0.013 | 0.026 | extracted core | met |
| VBG shift, IPTAT selected (mV) | at most 0.5 | 0 | 0.005 | 0.0004 | extracted core | met |
| whole circuit, VBG at the test pin (V) | 0.99 to 1.01 at typical, 0.97 to 1.03 | 0.9974 | 1.0039 | 0.9897 | extracted core | met |
| whole circuit, vref with 10 uA and 50 pF (V) | 0.594 to 0.606 at typical, 0.582 to 0.618 | 0.5985 | 0.6023 | 0.5939 | extracted core | met |
| buffer phase margin, worst of 0, 1 and 10 uA with 10 and 50 pF (deg) | at least 45 | 81.2 | 82.7 | 79.2 | extracted core | met |
| vref drift after the vbg trim (ppm/C) | at most 30 | 4.67 | 11.96 | 14.91 | extracted core | met |
| vref supply rejection at 1 Hz, worst load (dB) | at least 45 | 102.7 | 105.0 | 82.4 | extracted core | met |
| vref supply rejection at 10 kHz, worst load (dB) | at least 40 | 42.8 | 42.3 | 43.3 | extracted core | met |
| vref least supply rejection, 1 Hz to 10 MHz, worst load (dB) | at least 25 | 33.7 | 31.8 | 34.5 | extracted core | met |
| vref start-up error from 50 us after the ramp, worst load (%) | at most 1 | 0.058 | 0.265 | 0.024 | extracted core | met |
| vref overshoot at start-up, worst load (%) | at most 0.5 | 0 | 0 | 0.0003 | extracted core | met |
| vref peak error after a 1 us vdda step between 2.7 and 3.6 V, worst load (%) | at most 5 | 2.08 | 2.03 | 2.09 | extracted core | met |
| vref error 20 us after that step, worst load (%) | at most 1 | 0.36 | 0.60 | 0.23 | extracted core | met |
| vref error from 50 us after each code load, worst load (%) | at most 1 | 0.024 | 0.069 | 0.007 | extracted core | met |
| vref residual after the vbg trim, 30 seeds (%) | at most 0.5 | 0.275 worst | | | extracted core | met |
| buffer offset sigma, 30 seeds (mV) | at most 0.8 | 0.668 | | | extracted core | met |
| buffer first stage gain (dB) | at least 47 | 110.7 | 114.3 | 87.6 | extracted core | met |
| vref load regulation, 0 to 10 uA (mV) | at most 0.5 | 0.0004 | 0.0003 | 0.0032 | extracted core | met |
| ICTAT-loop phase margin (deg) | at least 45 | 84.5 | 84.9 | 84.0 | extracted core | met |
| power-on clear holds every shifter low | 1 | 1 | 1 | 1 | extracted core | met |
| start-up error from 50 us after a 10 us ramp of both supplies, code 15 or -1 loaded 1.2 us after it, vdda 3.6 V (%) | at most 1 | 0.00003 | 0.029 | 0.0001 | extracted core | met |
| power-on clear after that load, highest, fraction of vdda | at most 0.1 | 0.0007 | 0.0005 | 0.0009 | extracted core | met |
| reverse VBE over the mux sequence (V) | at most 0.8 | 0.01 | 0.01 | 0.00 | extracted core | met |
| VBG recovery after a select change (us) | at most 80 | 44.4 | 67.7 | 26.3 | extracted core | met |
| core DRC errors, LVS | 0, match | 0, match | | | drawn core | met |
| core delta VBE over VT ln 8 | 1.00 to 1.05 | 1.023 | 1.012 | 1.040 | extracted core alone | met |
| model against transistors, -40 to 125 C (mV) | at most 1 | 0.114 | 0.111 | 0.151 | model and extracted core | met |
| model trim yield, 10,000 samples (%) | at least 99.73 | 99.99 | 99.98 | 95.61 | model | unmet at fast_hot, pending |
| LU.b, farthest N+ from a substrate tie (um) | at most 20 | 14.30 | | | drawn core, own script | met |
| wide-metal spacing violations | 0 | 0 | | | drawn core, own script | met |
| register testbench, failed checks | 0 | 0 | | | RTL in Icarus | met |
| register reset test, unknown outputs | 0 | 0 | | | RTL in Icarus | met |
| register setup slack, slow and fast (ns) | at least 0 | 79.27 | | | routed register | met |
| register hold slack, slow and fast (ns) | at least 0 | 0.196 | | | routed register | met |
| router violations left | 0 | 0 | | | routed register | met |

The stretch rows are met at typical: drift 4.6 ppm/C (at most 12) and supply rejection 100.2 dB (at least 60). The supply current row is judged at typical; at fast_hot the start-up bench reads 18.12 uA. vref is held at the worst of its load range, 0 and 10 uA with 10 and 50 pF (0, 1 and 10 uA in the buffer bench). Its least supply rejection lies near 5 MHz with 10 uA and 10 pF at typical and slow_cold and near 545 kHz at fast_hot, and vbg's own rejection, unbuffered, is 21 to 25 dB from about 100 kHz to 1 MHz, so supply ripple there must be filtered where vbg is used. The model's trim yield misses its project row at fast_hot, where the slope left after trim by the mirrors' threshold offsets adds to the corner's own slope of about +11 uV/C, and the row stays in signoff/pending at 95.61 %. The model is on its own page in doc/. Four planted faults are caught: R7 drawn as rppd fails drift, an open Q2 emitter in the layout fails LVS, a register whose chain also shifts during a load fails its testbench, and the buffer's compensation capacitor at a tenth of its value fails buffer_phase_margin (15.9, 16.8 and 15.0 degrees at typical, slow_cold and fast_hot). The fifth, an MSB segment at half its value, lowers the model's trim yield, but signoff counts no catch while that row is open at fast_hot, so it stands in signoff/pending as well. The drawn core's npn units run with selft=0 in every bench of signoff/hemcurve.toml, as the schematic cells' do, through the netlist that `make extracted` writes; the core's own configuration simulates Magic's netlist as extracted. The core's DRC runs the kit's rules without the density and antenna rules, which signoff does not run on this cell. The kit's LU.b rule counts uncontacted p+ rings as ties, so the project's own script, which counts contacted ties only, added four tie strips in the array's column gaps. The flow times the routed register at its own slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, with a 10 MHz clock, 20 ns port delays and a 5 % derate. signoff/pending lists every part not built yet. The crossings of supply, temperature, passives and skewed processes, the buffer included, are recorded on the Crossing corners page in doc/, the design studies outside CI, start-up at other ramps among them, on the Studies page. That CI run took 44.0 minutes of wall time and 255 CPU-minutes (user and system time of `.ci/run` and everything it started, from `/usr/bin/time`) on an idle machine of 8 cores. The previous landing's commit, run the same way on the same machine on the same day, with the crossing runs beside it for most of the time, took 233 CPU-minutes (178 in its own session's measurement, on another day), so the power_up_code bench and the trim cell's slower edges add about 22. CI is over the aim of about 150 CPU-minutes.

The drawn core (184.3 um by 182.6 um), rendered from build/layout/hemcurve_core.gds by layout/picture.py: the 16 by 16 npn array with Q1 in a symmetric ring inside two rings of dummies and contacted substrate ties in four of its column gaps, the interdigitated PMOS mirrors above it, R1 and R2 beside it.

![hemcurve_core layout](doc/core_layout.png)

## Use

| command | what it does |
|---|---|
| `make` | builds the register for ngspice's d_cosim, the Verilog-A model, the core's layout and its extracted netlist, then runs `signoff sim` on signoff/hemcurve.toml with the system, power_up_code, startup, headroom, psrr, loop, buffer, line, mux, trim and drift benches at typical without mismatch samples (another corner with `make CORNER=slow_cold`), about 3 minutes on 8 cores in the CI run of 2026-12-26 |
| `make model` | compiles model/hemcurve.va with OpenVAF into build/model/hemcurve.osdi, which the model bench loads |
| `make rules` | measures LU.b and the wide-metal spacing on the drawn core with layout/rules.py |
| `make logic` | the register's testbench and reset test in Icarus, printing the failed checks and unknown outputs |
| `make flow` | the register through the kit's OpenROAD flow into build/flow, printing the worst setup and hold slack of the slow and fast corners and the router's leftover violations |
| `make test` | what CI runs after `make`: pytest, the model, the core's layout, `signoff run` on signoff/hemcurve_core.toml and signoff/hemcurve.toml, then prints `signoff/pending` |
| `make layout` | draws hemcurve_core into build/layout/hemcurve_core.gds; `make layout-picture` renews doc/core_layout.png |
| `make extracted` | extracts the drawn core with `signoff extract` and writes build/layout/hemcurve_core_extracted.spice with selft=0 on its 256 npn units, as the schematic cells have it, which signoff/hemcurve.toml simulates in place of Magic's own netlist |
| `make crossings` | startup, headroom, loop, buffer, system and power_up_code at the crossings of supply, temperature and passive corners on 3 cores (`CROSSINGS_JOBS=N` for another count), recorded on the Crossing corners page in doc/ (outside CI) |
| `make datasheet` | the datasheet's runs into build/datasheet and its plots in doc/ (outside CI) |
| `make drift-mismatch`, `make ramps`, `make ramp-step`, `make trim-extremes`, `make corner-split`, `make drift-methods`, `make mismatch-breakdown` | the design studies recorded on the Studies and Mismatch breakdown pages in doc/ (outside CI); `PYTHONPATH=. python3 analysis/studies.py SECTION ...` renews the named sections of the Studies page (methods, trim, drift, split, ramps) from build/studies |
| `make model-breakdown` | the model's trim yield at fast_hot with one group of its mismatch at a time, recorded on the Design failures page in doc/ (outside CI) |

`make` prints the figures of each bench, a line for each row it judges and the closing line of `signoff sim`, which is not a sign-off, and it fails when a row is missed or not measured. Every row is judged at that one corner, including the rows that the specification gives at slow_cold or fast_hot. The rules, logic and flow benches have no corner and are left to their own targets, and the model bench, the longest run at one corner, and the mismatch rows to `make test`. `signoff sim` does not read signoff/pending, so a pending row of these benches would fail `make` as well.

The project needs the sign-off command `signoff` (installed on this machine kind, see `signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN at best.

The simulator is ngspice 45 with the ihp-sg13g2 kit under $PDK_ROOT, and the register runs in Icarus Verilog through d_cosim. The Verilog-A model is compiled by OpenVAF. The register is placed and routed by the OpenROAD flow under $FLOW_HOME (Yosys with its slang front end, then OpenROAD). The Python measurement, trim and model-fitting code uses numpy, scipy and pytest, the rule script the klayout module and the datasheet's plots matplotlib, all served from PyPI (requirements.txt), so nothing stands in for a package the specification names.

## Files

| path | contents |
|---|---|
| cells/ | one subcircuit a block: hemcurve_startup, hemcurve_core (the drawn cell), hemcurve_ictat, hemcurve_stack, hemcurve_output, hemcurve_trim (typed out by cells/trim_netlist.py), hemcurve_buffer and the top hemcurve |
| layout/ | core.py draws hemcurve_core from the kit's PCells, picture.py renders it to doc/core_layout.png, rules.py measures LU.b and the wide-metal spacing, selft.py sets selft=0 on the npn units of the extracted core |
| model/hemcurve.va | Verilog-A model of the reference |
| rtl/hemcurve_tap.sv | test-access register |
| tb/ | the register's self-checking testbench and its reset test |
| flow/ | the register's OpenROAD flow configuration, constraints and run script |
| benches/ | command benches (drift, trim, psrr, loop, buffer, line, headroom, startup, mux, model, logic) and the ngspice decks of the system, power_up_code and core benches; the noise and tester benches of the datasheet are under analysis/ |
| hemcurve/ | trim procedure, device list, margins, measurements, simulation runner, the model's block runs and fits |
| tests/ | pytest, with own inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | configurations of the whole circuit and of the drawn core, locked limits, pending list |
| analysis/ | configurations and scripts of the design studies and the datasheet runs outside CI (mismatch breakdown, corner split, sweep methods, noise, tester load, plots) |
| crossings/ | configuration with the crossing corners, and the script that writes their page |
| doc/ | datasheet and its plots, Verilog-A model, design review, design failures, crossings, mismatch breakdown, studies, layout picture |
