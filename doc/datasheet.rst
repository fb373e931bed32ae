hemcurve datasheet
==================

hemcurve is a curvature-compensated 1.000 V bandgap reference for IHP SG13G2 with a buffered 0.600 V second output, vref. It runs from a 2.7 to 3.6 V analog supply on sg13_hv MOS, npn13G2, rppd, rhigh and cap_cmim, and the bandgap itself has no amplifier. Folded self-biased cascode mirrors clamp a 1:8 npn pair (Q1 of 16 units, Q2 of 128 units with R2 in its emitter), which sets the PTAT current I_P = NF VT ln 8 / R2. I_P flows through a 5-bit rppd trim ladder, R3 and R4 into a stack of three delta-VBE pairs, whose ratio of I_P to the nearly flat ICTAT current I_C = VBE(Q13)/R7 moves with temperature, so their VT ln term cancels the curvature of VBE. The output divider R5/R6 across Q3 takes a small fraction of one VBE off the common base. A buffer (hemcurve_buffer), a folded-cascode amplifier driving an NMOS source follower, holds vref at 3/5 of vbg, taken from an rppd divider, and sources up to 10 uA into up to 50 pF.

::

    VBG = VBE(Q1) + (2 R_PT + R8)/R2 * NF VT ln 8 + sum over the three pairs of NF VT ln(8 I_A / I_B) - k VBE(Q3)
    R_PT = R_trim(code) + R3 + R4,   k = R5 / (R5 + R6)

Every resistor in a ratio is rppd, so the ratios carry no resistor TC. The ladder sets the PTAT weight, so one trim at 27 C sets the output and its slope together. A test-access register on the 1.2 V logic supply (hemcurve_tap) loads the trim code and the select of a test mux, which can put vbg, the delta-VPTAT node or a mirrored IPTAT onto an analog test pin.

The IPTAT core (hemcurve_core, 184.3 um by 182.6 um) is drawn with the PDK's device generators. The other six blocks, the buffer among them, are schematics.

Block diagram
-------------

::

   startup -------------------------- kick ------------------------------+
     | pulls pbias, pbias_c low at power-up, senses base2                 |
     v                                                                    v
   core (drawn) --pbias, pcasc--+--> ictat --pbias_c, pcasc_c--> stack   output --> vbg --> buffer --> vref
   Q1:Q2 16:128, R2, mirrors,   |    Q13, Q14,                   3 pairs, Q3, R5, R6,       3/5 divider on vbg,
   follower, clamp              |    R7, R1c                     sinks,   R3, R4            folded cascode, NMOS
     |   |                      |                                pedestal  ^  ^  |          follower, hold, boost
     |   +--base2---------------|-----------------------------------+------+  |  |
     |                          +--pbias, pcasc--> stack, output, trim        |  | ptap
     | emit2                                           stack --vptat--------->+  v
     +------------------------------------------------------------------------> trim --> test
                                          vdd_logic, trim[4:0], sel[1:0] -->  ladder, shifters,
                                                                              clear, mux, iptat copy

.. figure:: core_layout.png
   :width: 60 %

   hemcurve_core as drawn by layout/core.py, rendered by ``make layout-picture``: the 16 by 16 npn array with Q1 in a symmetric ring inside two rings of dummies and contacted substrate ties in four of its column gaps, the interdigitated PMOS mirrors above it, R1 and R2 beside it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - use
   * - vdda
     - supply
     - 2.7 to 3.6 V
     - analog supply
   * - vss
     - ground
     - 0 V
     -
   * - vdd_logic
     - supply
     - 1.08 to 1.32 V
     - low side of the level shifters
   * - trim0 to trim4
     - input
     - vdd_logic
     - trim code, two's complement, -16 to 15, 0 is nominal
   * - sel0, sel1
     - input
     - vdd_logic
     - test mux select (see Test mode)
   * - vbg
     - output
     - 1.000 V
     - unbuffered reference output
   * - vref
     - output
     - 0.600 V
     - buffered reference output
   * - test
     - inout
     - 0 to 1.1 V
     - analog test pin, isolated when sel is 00

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - vdda
     - 2.7 to 3.6 V
   * - vdd_logic
     - 1.08 to 1.32 V
   * - junction temperature
     - -40 to 125 C
   * - load on vbg
     - one MOS gate of at most 0.1 pF, no DC load
   * - load on vref
     - 0 to 10 uA DC into vss, 10 to 50 pF
   * - vdda ramp
     - 10 us in sign-off
   * - tester on the test pin
     - at least 1 GOhm and at most 30 pF

On the schematic of the first landing, supply ramps from 100 ns to 10 ms and brown-outs to 0.7 V broke neither the start-up nor the npn limits (hemcurve design review, Review of the first landing). The sign-off corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, every passive and the HBT at wcs) and fast_hot (ff, 3.6 V, 125 C, all at bcs). The vdd_logic supply is 1.2, 1.08 and 1.32 V at these corners.

Characteristics
---------------

Every figure below comes from a simulation in ngspice 45 with the PDK's models. "Extracted core" means that hemcurve_core was simulated from its extracted layout (capacitance only) and the other six blocks, the buffer among them, from their schematic netlists. Only the figures of the Model section come from the Verilog-A model. Mismatch rows take 30 fixed seeds at typical, drift over mismatch 10.

The run column names the run and the bench that made each figure. Runs named "datasheet" are the ``signoff sim`` runs of ``make datasheet`` of 2026-12-26, listed under Runs below, so "datasheet corners, psrr" is the psrr bench of the corners run. The run named "CI" is the last clean-clone CI run of 2026-12-27 (``.ci/run``, which calls ``make`` and then ``make test``: ``signoff run signoff/hemcurve.toml``, and ``signoff run signoff/hemcurve_core.toml`` for the core's own rows), made on the present circuit. The runs of ``make datasheet`` were made before the ladder switches got their slower opening edge and the power-on clear its keep pair (Design failures, Code load during the start-up), which moves no DC figure but changes the code steps of the trim and system benches and the clear's release in every power-up. Where a datasheet row's figure is also a CI row, the CI figure stands here; the datasheet runs' other figures were not run again, except the system deck at typical for the code-load plot. The drift, trim, tester and model runs of ``make datasheet`` were also made before the buffer's compensation got its 150 kOhm zero, which changes no DC figure, and its corners, supply and noise runs were made again after the zero.

.. list-table::
   :header-rows: 1
   :widths: 26 16 12 22 12 12

   * - figure
     - conditions
     - limit
     - value (typical, slow_cold, fast_hot)
     - source
     - run
   * - drift after one trim at 27 C, box method, -40 to 125 C
     - each corner
     - at most 30 ppm/C
     - 4.60, 11.98, 14.81 ppm/C
     - extracted core
     - datasheet drift, drift
   * - drift after trim, 10 mismatch seeds
     - typical
     - at most 30 ppm/C
     - 15.56 ppm/C worst
     - extracted core
     - CI, drift
   * - supply current, settled, no load on vref
     - each corner
     - at most 14 uA at typical
     - 12.76, 9.18, 18.12 uA
     - extracted core
     - datasheet corners, startup
   * - DC supply rejection
     - each corner, at 10 Hz
     - at least 45 dB
     - 100.2, 96.6, 74.3 dB
     - extracted core
     - datasheet corners, psrr
   * - start-up error from 50 us after a 10 us ramp
     - each corner
     - at most 1 %
     - 0.00004, 0.0003, 0.00003 %
     - extracted core
     - datasheet corners, startup
   * - largest npn VCE, ramp and settled
     - each corner
     - at most 1.5 V
     - 0.99, 1.09, 0.81 V
     - extracted core
     - datasheet corners, startup
   * - start-up error from 50 us after a 10 us ramp of both supplies, code 15 or -1 loaded 1.2 us after it, vdda 3.6 V
     - each corner
     - at most 1 %
     - 0.00003, 0.029, 0.0001 %
     - extracted core
     - CI, power_up_code
   * - clamp-loop phase margin
     - each corner
     - at least 45 deg
     - 78.7, 81.4, 73.6 deg
     - extracted core
     - CI, loop
   * - ICTAT-loop phase margin
     - each corner
     - at least 45 deg
     - 84.5, 84.9, 84.0 deg
     - extracted core
     - CI, loop
   * - saturation margin of every mirror, cascode and npn, the buffer's included
     - each corner
     - at least 100 mV
     - 157.4, 139.1, 113.9 mV
     - extracted core
     - datasheet corners, headroom
   * - residual error after trim, 30 seeds
     - typical, 27 C
     - at most 0.25 %
     - 0.096 % worst
     - extracted core
     - CI, trim
   * - trim reach margin, mean less 3 sigma, 30 seeds
     - typical, 27 C
     - at least 0 %
     - 1.233 %
     - extracted core
     - CI, trim
   * - largest step between adjacent codes
     - each corner, 27 C
     - at most 0.2 %
     - 0.181, 0.180, 0.180 %
     - extracted core
     - CI, trim
   * - largest step between adjacent codes, 30 seeds
     - typical, 27 C
     - at most 0.2 %
     - 0.189 % worst
     - extracted core
     - CI, trim
   * - tester reading error, vbg selected
     - each corner, 1 GOhm and 30 pF
     - at most 0.5 mV
     - 0.058, 0.065, 0.059 mV
     - extracted core
     - CI, mux
   * - shift of vbg, vptat selected
     - each corner, 1 GOhm and 30 pF
     - at most 0.5 mV
     - 0.022, 0.013, 0.026 mV
     - extracted core
     - CI, mux
   * - shift of vbg, IPTAT selected
     - each corner, 1 GOhm and 30 pF
     - at most 0.5 mV
     - 0, 0.005, 0.0004 mV
     - extracted core
     - CI, mux
   * - largest reverse VBE over the select sequence
     - each corner
     - at most 0.8 V
     - 0.01, 0.01, 0.00 V
     - extracted core
     - CI, mux
   * - recovery of vbg within 1 mV after a select change
     - each corner
     - at most 80 us
     - 44.4, 67.7, 26.3 us
     - extracted core
     - CI, mux
   * - whole circuit, vbg at the test pin, codes -1 and then 0 loaded through hemcurve_tap
     - each corner
     - 0.99 to 1.01 V at typical, 0.97 to 1.03 V
     - 0.9974, 1.0039, 0.9897 V
     - extracted core
     - CI, system
   * - power-on clear holds every shifter output low until vdd_logic is up
     - each corner
     - 1
     - 1, 1, 1
     - extracted core
     - datasheet corners, system
   * - core DRC errors and LVS
     - drawn core
     - 0, match
     - 0, match
     - extracted layout
     - CI, hemcurve_core
   * - core delta VBE over VT ln 8
     - each corner
     - 1.00 to 1.05
     - 1.023, 1.012, 1.040
     - extracted core alone
     - CI, hemcurve_core
   * - supply rejection at 1 kHz and 100 kHz
     - typical
     -
     - 62.8 dB, 24.8 dB
     - extracted core
     - datasheet corners, psrr
   * - largest swing of vbg over the select sequence, 1 GOhm and 30 pF
     - typical
     -
     - 499 mV, back within 1 mV by the recovery above
     - extracted core
     - datasheet tester, tester
   * - shift of vbg 100 us after vptat is selected, 1 GOhm and 100 pF
     - typical
     -
     - 90.8 mV
     - extracted core
     - datasheet tester, tester
   * - peak supply current during start-up from the 10 us ramp
     - typical, slow_cold
     -
     - 100.2 uA, 113.8 uA
     - extracted core
     - datasheet corners, startup
   * - output noise density at 10 Hz, 1 kHz and 100 kHz
     - typical, code 0
     -
     - 2455, 397, 293 nV/rtHz
     - extracted core, .noise
     - datasheet noise, noise
   * - output noise, 0.1 to 10 Hz
     - typical, code 0
     -
     - 19.0 uV rms
     - extracted core, .noise
     - datasheet noise, noise
   * - output noise, 10 Hz to 100 kHz
     - typical, code 0
     -
     - 104.5 uV rms
     - extracted core, .noise
     - datasheet noise, noise

The specification's stretch rows, drift of at most 12 ppm/C and DC supply rejection of at least 60 dB at typical, are both met. The supply current row is judged at typical only, as the specification gives it, and the current at fast_hot exceeds its 14 uA. The rejection and the line regulation at 2.7 and 3.6 V are given under Supply rejection.

Trim
----

The output is trimmed once, at 27 C, from one reading of vbg at code 0. The code is found by the trim procedure (``trim_code`` in the hemcurve Python package) as follows.

1. The reading must lie between 0.5 and 1.5 V, or the procedure refuses it as unreadable.
2. The error is the reading less the 1.000 V target.
3. Most of the untrimmed error comes from I_P, which also scales the LSB, so the whole error is put down to I_P. The nominal LSB of 1.714 mV is multiplied by 1 + error / 0.26 V, where 0.26 V is the change of VBG for a unit change of ln(I_P).
4. The code is the error divided by that step, negated and rounded to the nearest integer.
5. An exact code more than half a step beyond -16 or 15 is refused, because the trim cannot reach it. A code within half a step of either end is clipped to the end.

The code is loaded as a 5-bit two's complement word on trim[4:0] (bit 0 is trim0), so code 0 is the nominal ladder, -16 is 10000 and 15 is 01111. A larger code raises vbg. The largest step between adjacent codes is 0.184 % at typical, 0.182 % at slow_cold and fast_hot, and 0.193 % over the 30 seeds, each at the carry from -1 to 0, where four ladder switches close and one opens. The ladder switch gates move over a few microseconds to avoid disturbing vbg, and the trim bench holds each code for 20 us before it reads vbg.

.. figure:: trim_codes.png

   vbg at 27 C against trim code, extracted core, typical corner, from the datasheet trim run. The reading at code 0 is 0.997473 V, the procedure returns code 1, and the 32 codes run from 0.97019 to 1.02299 V, an LSB of 1.703 mV.

Test-access register
--------------------

hemcurve_tap is a 7-bit shift register and a 7-bit output register on vdd_logic. Its outputs drive trim[4:0] and sel[1:0] through level shifters in hemcurve_trim.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - clk
     - input
     - test clock, up to 10 MHz
   * - rst_n
     - input
     - asynchronous reset, active low, clears both registers
   * - sdi
     - input
     - serial data, MSB first
   * - load
     - input
     - low to shift, high to copy the shift register to the outputs
   * - sdo
     - output
     - MSB of the shift register, for chaining and read-back
   * - trim[4:0]
     - output
     - trim code
   * - sel[1:0]
     - output
     - test mux select

The word is {sel[1:0], trim[4:0]}, shifted in MSB first. With load low, every rising edge of clk shifts sdi into the shift register. With load high, the next rising edge copies the shift register to the output register, so the analog side never sees a partial code. Reset clears both registers, which is code 0 with the mux off. rst_n must be held low while vdd_logic ramps. A power-on clear on the vdda side holds all seven level-shifter outputs low until vdd_logic passes about 0.9 V, so the analog side sees code 0 and the mux off before the logic supply is up. Once released it stays released while vdd_logic is up, so a start-up kick on the vdda side does not clear a loaded code: with vdd_logic ramped up and down over 200 us it releases at 0.926, 0.870 and 0.804 V and re-asserts at 0.599, 0.486 and 0.323 V at slow_cold, typical and fast_hot (ngspice decks of the whole circuit, extracted core, outside signoff, 2026-12-27). A code may be loaded during the start-up: the power_up_code bench loads one 1.2 us after the supply ramp (Characteristics), and loads at 20.7 and 45.7 us left vbg within 1 % 3.5 us later (ngspice decks at slow_cold with vdda at 3.6 V, code -1, extracted core).

Test mode
---------

.. list-table::
   :header-rows: 1

   * - sel[1:0]
     - test pin
   * - 00
     - isolated
   * - 01
     - vbg through the transmission-gate mux
   * - 10
     - vptat, the top of the delta-VBE stack
   * - 11
     - a switched copy of I_P into an on-chip rppd load to vss, about 0.5 V and PTAT

The tester must load the pin with at least 1 GOhm and at most 30 pF. Into that load the reading of vbg lies within 0.5 mV of the unloaded output, and selecting vptat or IPTAT moves vbg by under 0.5 mV once settled. Every select change shares charge between the tester capacitance and vbg, which holds only 1 pF. Over the select sequence of the mux bench vbg swings by up to 499 mV from its settled value at typical (the only corner run for the swing), and at each CI corner it is back within 1 mV in at most 67.7 us, so vbg must be read, and the output used, no sooner than 80 us after a change. A larger tester capacitance must not be used, because vbg then recovers too slowly. With 100 pF at typical, vbg is still 90.8 mV off 100 us after vptat is selected.

Start-up
--------

The start-up block pulls the mirror gates low and injects current into the output branch until base2 rises, then draws no current. From a 10 us vdda ramp vbg is within 1 % of its final value 50 us after the ramp at every corner, and no npn sees more than 1.5 V collector-emitter on the way.

While the supply ramps, the start-up block and the mirrors charge their gates and the vdda current peaks well above its settled value. On the extracted core the current peaks at 100.2 uA 4.8 us into the ramp at typical and at 113.8 uA 5.8 us into it at slow_cold. It is above 20 uA at times from 4.4 to 12.6 us at typical and from 5.4 to 9.7 us at slow_cold, with a second, smaller rise to 26.6 and 19.6 uA at 11.0 and 13.3 us while vref comes up. The settled current is 12.76 uA at typical and 9.18 uA at slow_cold. Faster ramps draw more. The hemcurve design review (Review of the first landing) gives 480 uA on a 100 ns ramp at ss, 3.6 V and -40 C, on the schematic of the first landing, and that case has not been rerun on the present circuit.

.. figure:: startup.png

   vbg, vref and the vdda current over the 10 us vdda ramp (grey line at its end), vref with 50 pF and either no DC load (dashed) or 10 uA (dotted), the current of the no-load case, extracted core, from the datasheet corners run (startup bench at typical and slow_cold).

Supply rejection
----------------

.. figure:: supply_rejection.png

   Supply rejection of vbg and of vref, vdda to each output, from AC runs around the settled operating point at code 0 with vref at no load or 10 uA and 10 or 50 pF, extracted core, from the datasheet corners run (psrr bench at typical).

The rejection of vbg falls by about 20 dB a decade from 10 Hz to its minimum of 21.2 dB near 370 kHz. vbg is unbuffered, with 1 pF of cap_cmim on it, so the rejection is under 45 dB above about 10 kHz, and supply ripple there must be filtered where the application needs it. The rejection of vref is given under Buffered output.

The psrr bench was also run at 2.7 and 3.6 V, with typical process and 27 C, each from a power-up at its own supply. The line regulation is the change of the operating points from 2.7 to 3.6 V. The bench prints the operating points to 1 uV, and over the whole range vbg moves by 10 uV and vref by 7 uV at most.

.. list-table::
   :header-rows: 1

   * - vdda
     - 2.7 V
     - 3.3 V
     - 3.6 V
   * - vbg, operating point
     - 0.997483 V
     - 0.997473 V
     - 0.997480 V
   * - vbg rejection at 10 Hz
     - 88.9 dB
     - 100.2 dB
     - 86.5 dB
   * - vbg rejection at 1 kHz and 100 kHz
     - 62.8, 25.2 dB
     - 62.8, 24.8 dB
     - 62.8, 24.6 dB
   * - vref, operating point, no load and 10 uA
     - 0.598489, 0.598489 V
     - 0.598485, 0.598485 V
     - 0.598492, 0.598491 V
   * - vref rejection at 1 Hz, worst load
     - 94.7 dB
     - 102.7 dB
     - 87.7 dB
   * - vref rejection at 10 kHz, worst load
     - 42.4 dB
     - 42.4 dB
     - 42.4 dB
   * - least vref rejection, 1 Hz to 10 MHz, worst load
     - 35.2 dB at 34.6 kHz
     - 35.2 dB at 35.0 kHz
     - 35.2 dB at 35.1 kHz

From 2.7 to 3.6 V vbg changes by -3 uV (-0.003 mV/V) and vref by +3 uV with no load and +2 uV with 10 uA (0.003 and 0.002 mV/V). The 3.3 V column is from the datasheet corners run and the other two from the datasheet supply run (``signoff sim signoff/hemcurve.toml psrr --corner typical --at vdd=2.7,3.6``), extracted core and schematic buffer. The worst of vref's four loads is taken at each frequency, as the project's rows take it.

Noise
-----

The noise figures come from ngspice's .noise analysis around the operating point of a settled power-up, at code 0 with the test pin isolated, the 0.1 pF gate load on vbg and 50 pF without DC load on vref. ngspice has no periodic noise analysis and its devices are silent in transient, so .noise is the only source. The PDK's poly resistors do make noise in .noise. Before the main run the noise bench checks one rppd and one rhigh against their thermal noise 4kTR, and they give 1.000 and 1.002 of it.

The densities and the two rms bands of vbg are listed under Characteristics, those of vref under Buffered output. The rms figures are ngspice's own integrals of each band. The shares below, at vbg, are the band integrals of each device's output spectrum, which add up to the total within 1 %. Devices of the extracted core are named after the schematic devices that they were extracted from, matched by model and nets.

.. list-table::
   :header-rows: 1

   * - device
     - role
     - share, 0.1 to 10 Hz
     - share, 10 Hz to 100 kHz
   * - xcore.xmp5
     - core mirror main, Q2 side
     - 33.4 %
     - 16.8 %
   * - xstack.xmnrp
     - stack sink reference, I_P
     - 16.7 %
     - 15.4 %
   * - xcore.xmp7
     - core mirror main, Q1 side
     - 14.0 %
     - 7.3 %
   * - xstack.xmpr
     - feed of the sink reference
     - 12.5 %
     - 7.3 %
   * - xstack.xmpa1
     - feed of the first pair
     - 9.4 %
     - 5.5 %
   * - xstack.xmpp
     - pedestal feed
     - 6.2 %
     - under 5 %
   * - xcore.xr2a to xr2d
     - R2, four rppd segments
     - under 1.4 %
     - 19.9 %
   * - xcore.xq1
     - Q1, 16 units
     - under 1.4 %
     - 6.9 %
   * - xcore.xq2
     - Q2, 128 units
     - under 1.4 %
     - 5.0 %

Below a few hundred Hz the flicker noise of the PMOS mirror mains and of the stack's sink reference dominates. Above it the floor, 300 to 400 nV/rtHz, comes mostly from the thermal noise of R2, the core mirror mains and the core pair.

.. figure:: noise_density.png

   Output noise density of vbg and of vref from .noise at code 0, extracted core, from the datasheet noise run.

Drift
-----

.. figure:: vbg_temperature.png

   vbg from -40 to 125 C after one trim at 27 C with the trim procedure, extracted core, at the three sign-off corners, from the datasheet drift run. The procedure returns codes 1, -3 and 5, and the boxes are 0.758, 1.975 and 2.442 mV.

Buffered output
---------------

hemcurve_buffer drives vref at 3/5 of vbg. Its divider is five rppd units of 0.8 MOhm in series from vbg to vss, tapped after the second, and it draws 0.25 uA from vbg. 5 pF of cap_cmim on the tap makes a pole near 33 kHz with the tap's 0.96 MOhm, which filters vbg and the divider ahead of the amplifier.

The amplifier is a unity-gain loop of two stages. The first is a folded cascode with a PMOS input pair of 20 um by 10 um, whose tail is half of I_P from the core's mirror, NMOS folding sinks and cascodes, and a self-biased cascode PMOS mirror load. Every NMOS unit of the buffer stands on 0.1 V of rhigh degeneration and the load on 0.05 V, which cuts their share of the offset. The first stage's output, out1, drives the gate of an NMOS source follower whose drain is on vdda and whose source is vref, with a 0.75 uA NMOS sink. The loop is compensated by 14 pF of cap_cmim from out1 to vss through a 150 kOhm rppd, so out1 sets the dominant pole, the follower's output pole is the second, and the resistor's zero lies near that pole at 50 pF and no load. Because the capacitor holds out1 to vss and the follower's drain is on vdda, supply ripple reaches vref only through the follower's output conductance and drain capacitance.

vref sources its DC load, so a load must draw its current into vss. The follower sinks no more than its 0.75 uA bias, so after an upward disturbance vref falls at about 15 mV/us into 50 pF at typical.

At power-up a hold keeps vref at vss and parks out1 at the follower's threshold, through a diode-connected replica of the follower, until the bias of the folding sinks is up, and it releases by the end of the 10 us ramp at every corner. A slew boost then pulls extra current through the load's diode side while vref is more than about 45 mV below the tap. It fades about 40 us after the release and draws no static current.

The Verilog-A model gives vref as the divider's ratio, 3/5, of its own vbg. The buffer's offset and gain are not in the model, so every figure below comes from the transistors.

.. list-table::
   :header-rows: 1
   :widths: 26 16 12 22 12 12

   * - figure
     - conditions
     - limit
     - value (typical, slow_cold, fast_hot)
     - source
     - run
   * - whole circuit, vref, codes -1 and then 0 loaded through hemcurve_tap
     - each corner, 10 uA and 50 pF
     - 0.594 to 0.606 V at typical, 0.582 to 0.618 V
     - 0.5985, 0.6023, 0.5939 V
     - extracted core
     - datasheet corners, system
   * - vref at 27 C after the one trim of vbg
     - each corner, no load, 50 pF
     -
     - 0.59950, 0.59958, 0.59974 V
     - extracted core
     - datasheet drift, drift
   * - drift of vref after the trim of vbg, box method, -40 to 125 C
     - each corner, no load, 50 pF
     - at most 30 ppm/C
     - 4.67, 11.96, 14.91 ppm/C
     - extracted core
     - datasheet drift, drift
   * - box of vref, -40 to 125 C
     - each corner, no load, 50 pF
     -
     - 0.462, 1.183, 1.476 mV
     - extracted core
     - datasheet drift, drift
   * - residual error of vref after the trim of vbg, 30 seeds
     - typical, 27 C
     - at most 0.5 %
     - 0.275 % worst
     - extracted core
     - CI, trim
   * - sigma of the buffer's offset, vref less the tap, 30 seeds
     - typical, 27 C
     - at most 0.8 mV
     - 0.668 mV
     - extracted core
     - CI, trim
   * - buffer's offset without mismatch, vref less the tap
     - each corner, no load
     -
     - 0.0018, -0.0002, 0.0205 mV
     - extracted core
     - datasheet corners, buffer
   * - phase margin of the buffer's loop, worst of 0, 1 and 10 uA with 10 and 50 pF
     - each corner
     - at least 45 deg
     - 81.2, 82.7, 79.2 deg
     - extracted core
     - datasheet corners, buffer
   * - unity-gain frequency and gain margin in that worst case
     - each corner, no load, 50 pF
     -
     - 31.6, 27.1, 36.3 kHz, and a gain margin of 21.8, 20.7, 23.7 dB at 10 uA and 10 pF, the worst case of the gain margin
     - extracted core
     - datasheet corners, buffer
   * - first stage, out1 against its input, below the dominant pole
     - each corner, worst load
     - at least 47 dB
     - 110.7, 114.3, 87.6 dB
     - extracted core
     - datasheet corners, buffer
   * - load regulation, fall of vref from no load to 10 uA
     - each corner
     - at most 0.5 mV
     - 0.0004, 0.0003, 0.0032 mV
     - extracted core
     - datasheet corners, buffer
   * - DC supply rejection at vref, at 1 Hz
     - each corner, worst of 0 and 10 uA with 10 and 50 pF
     - at least 45 dB
     - 102.7, 105.0, 82.4 dB
     - extracted core
     - datasheet corners, psrr
   * - supply rejection at vref at 10 kHz
     - each corner, worst load as above
     - at least 40 dB
     - 42.8, 42.3, 43.3 dB
     - extracted core
     - datasheet corners, psrr
   * - least supply rejection at vref, 1 Hz to 10 MHz
     - each corner, worst load as above
     - at least 25 dB
     - 33.7 dB at 5.8 MHz, 31.8 dB at 5.3 MHz, 34.5 dB at 545 kHz
     - extracted core
     - datasheet corners, psrr
   * - start-up error of vref from 50 us after a 10 us ramp
     - each corner, worst of 0 and 10 uA with 10 and 50 pF
     - at most 1 %
     - 0.058, 0.265, 0.024 %
     - extracted core
     - CI, startup
   * - start-up error of vref with 10 uA and 50 pF
     - each corner
     - at most 1 %
     - 0.049, 0.242, 0.018 %
     - extracted core
     - datasheet corners, startup
   * - overshoot of vref above its settled value at start-up
     - each corner, worst load as above
     - at most 0.5 %
     - 0, 0, 0.0003 %
     - extracted core
     - datasheet corners, startup
   * - peak error of vref after a 1 us vdda step between 2.7 and 3.6 V
     - each corner, worst load and edge
     - at most 5 %
     - 2.08, 2.03, 2.09 %
     - extracted core
     - datasheet corners, line
   * - error of vref 20 us after the start of that step
     - each corner, worst load and edge
     - at most 1 %
     - 0.36, 0.60, 0.23 %
     - extracted core
     - datasheet corners, line
   * - peak error and error after 20 us of vbg in the same steps
     - each corner, worst load and edge
     -
     - 6.83, 8.92, 5.02 % and 0.0007, 0.0016, 0.0003 %
     - extracted core
     - datasheet corners, line
   * - error of vref from 50 us after each of the loads of codes -1 and 0
     - each corner, worst of 0 and 10 uA with 10 and 50 pF
     - at most 1 %
     - 0.024, 0.069, 0.007 %
     - extracted core
     - CI, system
   * - output noise density of vref at 10 Hz, 1 kHz and 100 kHz
     - typical, code 0, no load, 50 pF
     -
     - 1650, 302, 58 nV/rtHz
     - extracted core, .noise
     - datasheet noise, noise
   * - output noise of vref, 0.1 to 10 Hz
     - typical, code 0, no load, 50 pF
     -
     - 12.8 uV rms
     - extracted core, .noise
     - datasheet noise, noise
   * - output noise of vref, 10 Hz to 100 kHz
     - typical, code 0, no load, 50 pF
     -
     - 50.8 uV rms
     - extracted core, .noise
     - datasheet noise, noise

The phase margin is taken with the loop broken at the gate of the input transistor on vref, around the bias of a settled power-up. At every corner the worst case is no DC load with 50 pF, where the follower's output pole is lowest. The saturation margin of the buffer's devices is part of the saturation margin row under Characteristics. At typical and fast_hot its thinnest device is the buffer's NMOS bias unit (xbuffer.xmnb), at 113.9 mV at fast_hot.

Start-up of vref
~~~~~~~~~~~~~~~~

After the hold releases, vref passes 10 % of its final value at 8.5 us at typical and 10.3 us at slow_cold. With 50 pF it is within 1 % of its final value from 35.8 and 43.9 us with no DC load, and from 40.6 and 48.8 us with 10 uA (datasheet corners, startup). It never rises above its final value at typical and slow_cold and by 0.0003 % at fast_hot. The start-up figure under Start-up draws both loads.

Supply rejection of vref
~~~~~~~~~~~~~~~~~~~~~~~~

Up to about 10 kHz the rejection of vref follows that of vbg. Above it the tap filter attenuates vbg's ripple, and with 50 pF and no load vref's rejection is least near the loop's unity-gain frequency (37.4 dB near 33 kHz at typical), then rises again above 100 kHz while vbg's keeps falling. With 10 pF the follower's output node is lighter, and the least rejection moves to several MHz (33.7 dB near 5.8 MHz with 10 uA at typical). The figure under Supply rejection draws all four loads. The table below gives vbg and the worst of vref's four loads at typical (datasheet corners, psrr), and the rejection at 2.7 and 3.6 V is under Supply rejection.

.. list-table::
   :header-rows: 1

   * - frequency
     - vbg
     - vref, worst load
   * - 1 Hz
     - 103.6 dB
     - 102.7 dB
   * - 10 Hz
     - 100.2 dB
     - 99.3 dB
   * - 1 kHz
     - 62.8 dB
     - 61.9 dB
   * - 10 kHz
     - 42.8 dB
     - 42.8 dB
   * - 100 kHz
     - 24.8 dB
     - 39.7 dB
   * - least, 1 Hz to 10 MHz
     - 21.2 dB near 370 kHz
     - 33.7 dB near 5.8 MHz

Supply steps
~~~~~~~~~~~~

The line bench powers up at 2.7 V, steps vdda to 3.6 V at 100 us and back to 2.7 V at 160 us, each with a 1 us edge. The rising edge lifts vbg by 6.8 % at typical and 8.9 % at slow_cold for a few microseconds. vref follows through the tap filter and the loop, by at most 2.1 and 2.0 % over the four loads, and is within 0.36 and 0.60 % of its settled value 20 us after the edge. The falling edge pulls vref down by 1.2 to 1.9 % at the same two corners. vbg itself is within 0.002 % 20 us after either edge.

.. figure:: line_step.png

   Change of vbg and of vref from their values before the first edge, through 1 us vdda steps from 2.7 to 3.6 V and back 60 us later (grey lines), vref with 50 pF and no DC load (solid) or 10 uA (dotted), extracted core, from the datasheet corners run (line bench at typical and slow_cold).

Trim code load
~~~~~~~~~~~~~~

In the system bench the register loads code -1 at about 127.5 us and then code 0 at about 207.5 us. The first load flips every bit from 0 to -1 and pulls vbg down. The second is the ladder's carry back, which lifts vbg to 1.109 V at typical for a few microseconds, and vref follows the rise through the tap filter to 0.613 to 0.615 V at typical, about 2.6 % high. Only the follower's sink brings it down again, and it is within 1 % of its final value 20.2 us after the load at each of the four loads (signoff sim system at typical, 2026-12-27, extracted core). From 50 us after either load its error is at most 0.069 % at every corner and load (CI, system).

.. figure:: code_load.png

   vbg and vref around the load of trim code 0 over code -1 through hemcurve_tap, the carry that lifts vbg (grey line 50 us after it), vref at no load or 10 uA with 10 or 50 pF, extracted core, from signoff sim system at typical of 2026-12-27.

In the trim bench, which holds each code for 20 us, vref still moves in the last 5 us of some code windows, by up to 20 mV at typical and 39 mV at fast_hot. The bench therefore reads vref at the trimmed code from a power-up at that code wherever its two readings 5 us apart differ by more than 50 uV (Design failures). In the datasheet trim run that was the case at every sign-off corner and in the 25 seeds that did not trim to code 0, which is read in its own 100 us window.

Noise of vref
~~~~~~~~~~~~~

The noise of vbg reaches vref scaled by the divider, and the buffer adds its own. From 0.1 to 10 Hz the core and stack devices of the Noise section give most of it, and the buffer's input pair, xbuffer.xmi1 and xmi2, 7.7 % of the power each. From 10 Hz to 100 kHz the pair gives 7.1 and 7.6 %, the divider's two upper units 9.4 % and its three lower units 6.4 %. The tap's capacitor and the 50 pF on vref roll the density off above about 30 kHz, to 40 nV/rtHz at 100 kHz (datasheet noise, noise), as the figure under Noise shows.

Model
-----

The Verilog-A model of the reference (model/hemcurve.va, compiled with OpenVAF) takes its parameters at each corner from block runs on the extracted core: a unit npn and each resistor over temperature, the ladder at every code, and the core's delta VBE and the mirror currents of the whole circuit over temperature. It is compared with the transistors from -40 to 125 C at code 0 and at a second code, and it gives the trim yield over 10,000 mismatch samples, each trimmed by the trim procedure from its own 27 C reading. The yield is the model's, not a transistor figure. The Verilog-A model page in doc/ gives its equation, parameters and fits.

.. list-table::
   :header-rows: 1

   * - figure
     - conditions
     - limit
     - value (typical, slow_cold, fast_hot)
     - source
     - run
   * - model against transistors, vbg from -40 to 125 C
     - each corner, code 0 and a second code
     - at most 1 mV
     - 0.114, 0.112, 0.151 mV
     - model and extracted core
     - datasheet model, model
   * - model trim yield, within 0.25 % at 27 C and 30 ppm/C
     - each corner, 10,000 samples
     - at least 99.73 %
     - 99.99, 99.98, 95.61 %, unmet at fast_hot
     - model
     - datasheet model, model

At fast_hot about 4.4 % of the model's samples drift more than 30 ppm/C after trim or fall outside the trim's reach, against 1.7 % before the divider's load entered the model. The mirrors' threshold offsets leave a slope after the trim, which adds to the corner's own slope (Design failures in doc/).

.. figure:: model_agreement.png

   The model's vbg less the transistors' from -40 to 125 C, without mismatch, at code 0 and at the second code of each corner, model against the extracted core, from the datasheet model run.

Runs
----

``make datasheet`` runs the following into build/datasheet and then draws the plots of this page with analysis/datasheet.py, which also prints the figures that it reads from the runs' logs and waveforms. Each bench runs at the corners of the rows that use it unless the command names corners, so the corners run covers the three sign-off corners and the system deck also at each of vref's four loads. The runs of 2026-12-26 took 98 CPU-minutes, 39 minutes of wall time on 3 cores (``DATASHEET_JOBS=3``). The model run exits with an error because its trim-yield row is unmet at fast_hot, and ``make`` goes on past it to the plots.

.. list-table::
   :header-rows: 1

   * - run
     - command
   * - drift
     - ``signoff sim signoff/hemcurve.toml drift --corner typical,slow_cold,fast_hot --samples 0``
   * - corners
     - ``signoff sim signoff/hemcurve.toml startup psrr line buffer headroom system --samples 0``
   * - supply
     - ``signoff sim signoff/hemcurve.toml psrr --corner typical --at vdd=2.7,3.6``
   * - trim
     - ``signoff sim signoff/hemcurve.toml trim --samples 30``
   * - noise
     - ``signoff sim analysis/datasheet.toml noise --corner typical``
   * - tester
     - ``signoff sim analysis/datasheet.toml tester --corner typical``
   * - model
     - ``signoff sim signoff/hemcurve.toml model --corner typical,slow_cold,fast_hot --samples 0``
