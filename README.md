# hemcurve

hemcurve is a curvature-compensated 1.000 V bandgap reference for an automotive sensor interface on IHP SG13G2. It needs no amplifier, runs from 2.7 to 3.6 V on sg13_hv devices with npn13G2, rppd, rhigh and cap_cmim, draws about 10 uA, and is trimmed once at 27 C by a 5-bit code that sets its PTAT weight. A test-access register on the 1.2 V logic supply loads the code and a test-mux select.

## Principle

A 1:8 npn pair (Q1 of 4 units, Q2 of 32 units with R2 in its emitter) is clamped to equal collector currents by a self-biased folded-cascode PMOS mirror whose gain node drives a source follower onto the common base (base2). This sets I_P = NF VT ln 8 / R2. The PTAT current returns through the trim ladder, R3 and R4 into the top of a stack of three delta-VBE pairs (2 and 16 units each), which sits on an rppd pedestal R8. The pairs are fed with I_P and sunk with a mix of I_P and the flat ICTAT current I_C = VBE(Q13)/R7 (rhigh), so their ratio moves with temperature and their VT ln term cancels the curvature of VBE. The output divider R5/R6 across Q3 takes a fraction k of one VBE off base2:

    VBG = VBE(Q1) + (2 R_PT + R8)/R2 * NF VT ln 8 + sum over the three pairs of NF VT ln(8 I_A / I_B) - k VBE(Q3)
    R_PT = R_trim(code) + R3 + R4,   k = R5 / (R5 + R6) = 0.044

Every resistor in a ratio is rppd, so the ratios carry no resistor TC. The zero-slope voltage of the kit's npn13G2 lies near 1.0 V, so k is small (see Design failures in doc/).

## Block diagram

```
            vdda
   +----------+-----------+-------------+--------------+
   |          |           |             |              |
startup --kick--> output  |           stack          trim ----- test
(pulls pbias)   (Q3,R5,R6,|     (3 delta-VBE pairs,  (ladder, shifters,
   |             R3,R4)   |      sinks, pedestal)     clear, mux, iptat)
   |              ^  |    |        ^   |               ^  ^   |
   |        base2 |  +vbg |  vptat |   |        emit2  |  |   +-- vdd_logic, trim[4:0], sel[1:0]
   +---- pbias -->+-------+--------+---+---------------+  |
                core (Q1:Q2 4:32, R2, mirrors, follower,  |
                      clamp, ICTAT Q13/R7) ----ptap-------+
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
| test | inout | 0 to 1.1 V | analog test pin, isolated when sel is 00 |

## Results

Every figure below comes from `signoff run signoff/hemcurve.toml` (the test command, `make test`) on the schematic netlists of the five cells with estimated wire loads. No layout is drawn yet, so no figure is from an extracted layout, and none is from the model, which is not built yet. Mismatch rows take the 30 fixed seeds at typical.

| row | limit | typical | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| drift after trim at 27 C (ppm/C) | at most 30 | 2.57 | 11.41 | 15.34 | met |
| supply current (uA) | at most 14 | 10.38 | | | met |
| DC supply rejection (dB) | at least 45 | 99.0 | 95.6 | 75.8 | met |
| start-up error from 50 us after the ramp (%) | at most 1 | 0 | 0 | 0 | met |
| largest npn VCE, ramp and settled (V) | at most 1.5 | 0.99 | 1.19 | 0.75 | met |
| clamp-loop phase margin (deg) | at least 45 | 107.3 | 110.2 | 106.0 | met |
| saturation margin (mV) | at least 100 | 150.8 | 115.0 | 114.8 | met |
| residual after trim, 30 seeds (%) | at most 0.25 | 0.119 worst | | | met |
| trim reach margin, mean less 3 sigma (%) | at least 0 | 0.105 | | | met |
| largest trim step (%) | at most 0.2 | 0.179 | 0.179 | 0.179 | met |
| largest trim step, 30 seeds (%) | at most 0.2 | 0.198 worst | | | met |
| tester reading error (mV) | at most 0.5 | 0.072 | 0.087 | 0.072 | met |
| VBG shift, vptat selected (mV) | at most 0.5 | 0.021 | 0.019 | 0.024 | met |
| VBG shift, IPTAT selected (mV) | at most 0.5 | 0.000 | 0.000 | 0.000 | met |
| whole circuit, VBG at the test pin (V) | 0.99 to 1.01 at typical, 0.97 to 1.03 | 0.9997 | 1.0064 | 0.9920 | met |
| ICTAT-loop phase margin (deg) | at least 45 | 84.5 | 84.9 | 84.0 | met |
| power-on clear holds every shifter low | 1 | 1 | 1 | 1 | met |
| reverse VBE over the mux sequence (V) | at most 0.8 | 0.05 | 0.04 | 0.04 | met |
| VBG recovery after a select change (us) | at most 80 | 45.6 | 69.9 | 27.9 | met |
| model against transistors (mV) | at most 1 | | | | not built, pending |
| register bench, reset test, flow | | | | | not built, pending |

The stretch rows are met at typical: drift 2.6 ppm/C (at most 12) and supply rejection 99.0 dB (at least 60). The trim reach is met with little margin: the untrimmed spread of the 30 seeds is about 1 %, and a larger LSB would step by more than 0.2 % in the samples with the highest I_P. signoff/pending lists every part not built yet. The crossings of supply, temperature, passives and skewed processes are recorded on the Crossing corners page in doc/.

## Use

| command | what it does |
|---|---|
| `make` | compiles the register for ngspice's d_cosim, simulates the whole circuit at typical with every bench and prints the results table |
| `make test` | what CI runs: pytest, `signoff run signoff/hemcurve.toml`, then prints `signoff/pending` |
| `make crossings` | startup, headroom, loop and system at the crossings of supply, temperature and passive corners, recorded on the Crossing corners page in doc/ (outside CI) |

The project needs the sign-off command `signoff` (installed on this machine kind, see `signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN at best.

The simulator is ngspice 45 with the ihp-sg13g2 kit under $PDK_ROOT, and the register runs in Icarus Verilog through d_cosim. The Python measurement and trim code uses numpy, scipy and pytest, all served from PyPI (requirements.txt), so nothing stands in for a package the specification names.

## Files

| path | contents |
|---|---|
| cells/ | one subcircuit a block: hemcurve_startup, hemcurve_core, hemcurve_stack, hemcurve_output, hemcurve_trim (typed out by cells/trim_netlist.py) and the top hemcurve |
| rtl/hemcurve_tap.sv | test-access register |
| benches/ | ngspice decks and the command benches (drift, trim, psrr, loop) |
| hemcurve/ | trim procedure, measurements, simulation runner |
| tests/ | pytest, with own inputs in tests/cases |
| signoff/ | configuration, locked limits, pending list |
| crossings/ | configuration with the crossing corners, and the script that writes their page |
| doc/ | design review, design failures, crossings |
