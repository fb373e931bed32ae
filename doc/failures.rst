Design failures
===============

Each failure below was met while the blocks were designed and the core was drawn, in ngspice decks or signoff sim at the corner named, on the schematic or, where named, on the drawn core. The figures are from those runs.

No operating point from scratch
-------------------------------

ngspice found no operating point of the whole circuit without help. The npn substrate nodes went to NaN, and both gmin stepping and source stepping failed. With nodesets on every circuit node taken from a settled transient, the operating point converges at once, so the small-signal benches first settle the circuit from a supply ramp (``settled`` in ``hemcurve/simulate.py``).

False solutions in a DC temperature sweep
-----------------------------------------

A DC sweep of temperature jumped between false solutions, with vbg at 1.137 V and 0.907 V at neighbouring points. Transients at each temperature agreed with each other. Temperature sweeps were therefore run as a transient from power-up at every temperature, until the dc walk from the settled nodes described below replaced them where it converges.

Stack sinks in triode
---------------------

The stack sinks and their references ran in triode. PSP gives a vdsat of about 0.17 V at W/L near 1, which left no margin for sinks at 0.2 V, and they carried 10 to 15 % less current than designed. The sinks and references are now W/L 5 per finger in weak inversion (vdsat near 80 mV), and a 200 kohm rppd pedestal under the stack keeps every sink at 0.2 V or more at slow_cold.

Mirror ratios scaled by width
-----------------------------

Mirror ratios built by scaling W alone were 10 % off in weak inversion, because the threshold voltage depends on width. Every mirror and sink is now built from equal fingers (ng), 8 um by 12 um for PMOS and 20 um by 2 um for NMOS.

VCE of Q13
----------

The collector of Q13 settled 1.25 V above its emitter, beyond the 1.2 V settled budget for npn VCE. Its cascode was made weaker (w=1u l=10u), and the collector now settles near 0.95 V.

No zero-slope point at 1.000 V
------------------------------

The npn13G2 of the PDK has its zero-slope voltage near 1.0 V (EA 1.056 eV, with NF rising with temperature). A large k in the VBG_GEN divider left no zero-slope point at 1.000 V. k is now about 0.045 (R5 of 154 um against R6 of 3360 um, both rppd), with small R3 and R4.

Register outputs read x
-----------------------

The ngspice fragment of the register referred to a node vss that the system deck never ties to ground. The behavioural drivers floated to about 0.6 V and the register outputs read x. The drivers and loads of the fragment now refer to node 0.

Timestep too small when hot
---------------------------

Transients from power-up stopped with "timestep too small" at a few temperatures between 95 and 125 C. The command benches now run with trtol=1.

Untrimmed spread
----------------

The 30-seed mismatch run at typical first showed an untrimmed sigma of 10.7 mV, with mean less 3 sigma of the reach margin at -0.009 % against a trim reach of about plus or minus 2.6 %. About 6 to 8 mV comes from the npn units at their 4:32 and 2:16 unit counts, and about 3 mV each from the stack sink mirrors and the core mirrors. The sink references were enlarged from 2 to 8 fingers, and every mirror finger was then doubled in width and the PMOS lengthened (8 um by 12 um PMOS, 20 um by 2 um NMOS), which gives a reach margin of 0.105 %. The row is met with little to spare, and the LSB cannot grow, because the samples with the highest I_P already step by 0.198 %.

Phase margin of the ICTAT loop
------------------------------

The loop that holds VBE of Q13 across R7 is a second feedback loop in the core. Broken at the gate of its follower, it showed 43 degrees of phase margin at slow_cold with 0.15 pF on its gain node g13. The cap_cmim on g13 was raised to 0.6 pF, which gives 75 to 78 degrees at the three corners, and the loop bench now measures both loops.

Charge of the trim switches
---------------------------

A code change of the 30-seed trim run set VBG ringing between 0.6 and 2.0 V for about 10 us, because the 140 um segment switches dumped their gate charge into the ladder with nanosecond edges. The switch gate drivers are now long, weak inverters with 1 pF of cap_cmim on each gate, so a gate moves in a few microseconds, and the trim bench holds each code for 20 us.

No operating point at the sf, 125 C crossing
--------------------------------------------

At the crossing with sf MOS, 3.6 V and 125 C, Newton failed from the nodesets of the settled power-up, so psrr and loop could not run there. ngspice's transient operating point with a supply ramp did converge, with vbg within 2 mV of the settled value, but its AC run gave 36 dB of supply rejection where two settled transients 0.1 V apart give about 86 dB. The transient operating point therefore stays off in every bench, and the crossing is recorded as not measured.

Saturation at 125 C
-------------------

The first crossing run showed Q13's cascode in triode at 125 C (margin -160 mV), because its gate came from the clamp bias of Q1 and Q2 while its drain sits one VGS above Q13's base. Its gate now comes from a diode-connected NMOS on a unit npn diode (xmn13d, xq14), so the collector of Q13 follows its base. R1 and R1c were lengthened to 255 um and 750 um of rhigh. The drop on R1 splits the VSG of each mirror main between the main and its cascode, and with wcs passives at 125 C the cascode was left with 32 mV, so the mains were also lengthened from 8 um to 12 um, which raises their VSG and gives every PMOS 100 mV or more at every crossing.

Operating point from nodesets under mismatch
--------------------------------------------

The drift bench first walked every sample from the settled 27 C power-up in 1 C dc steps. Without mismatch the operating point from the nodesets converges at every sign-off corner, but under mismatch it failed in 9 of the first 10 seeds at typical, even with gmin and source stepping, a longer iteration limit, KLU or rshunt. An operating point from scratch, or after a transient in the same run, landed on a false solution near 0.6 V. The dc walk is therefore used without mismatch only, with the 5 C power-up grid standing in where its operating point fails, and mismatch samples are swept by power-up on a 15 C grid. That was the 8:64 core. On the drawn 16:128 core the walk converged in all 10 seeds of the drift_methods bench at typical, in about the time of the twelve power-ups, so the samples keep the power-ups.

Collector leakage at 125 C
--------------------------

With Q1:Q2 first raised from 4:32 to 8:64 units, VBG rose by 1.2 mV between 100 and 125 C at typical (8.4 ppm/C against 2.6 before). The collector-substrate leakage of Q2's extra units is taken from its mirror leg, which unbalances the pair's collector currents when hot. Dummy units with their collectors on c1 balance it: with 56 of them the 8:64 core gave 2.3 ppm/C. The drawn core at 16:128 carries 112, as its two outer rings.

Stack sinks lengthened
----------------------

The stack sinks and their references went from 20 um by 2 um fingers to 40 um by 4 um, to halve their threshold mismatch. The slope after trim moved by about +30 uV/C at typical, because the drain-voltage dependence of the short sinks had been part of the balance. R8 was shortened from 449 um to 440 um a segment and R5 from 154 um to 117 um, which puts VBG at 0.99999 V untrimmed with -1.3 uV/C at typical.

Transient tolerance of the power-ups
------------------------------------

With ngspice's default trtol of 7, a power-up at 95 C stopped with "timestep too small" at typical, so every transient that reaches a hot temperature keeps trtol=1. The trim bench runs at 27 C only and takes the default, which gives the same figures to five digits in about 60 % of the time.

A cold power-up can stop as well. At slow_cold, with 10 uA and 50 pF on vref and a 100 ns step limit, the start-up stopped at 8.6 us in an npn of the extracted core with trtol=7 and ran with trtol=1. The start-up and headroom benches therefore keep trtol=1 at every corner. With a 20 ns step limit trtol=7 ran, but the step limit rather than the tolerance then sets the number of points, and it took about 2.3 times as long as the 100 ns step limit at trtol=1.

The drift bench's power-ups take the default below 95 C as well, and a largest time step of 1 us in place of 100 ns. At 27 C at typical, -40 C at slow_cold and 40 and 125 C at fast_hot (extracted core, code 0, no mismatch) vbg and vref came out within 0.1 uV of the 100 ns runs in 50 to 77 % of the time. With 2 and 4 us the two readings of a power-up moved further apart and took an extension more. In CI's first mismatch sample at typical the 1 us step with trtol=7 stopped with "timestep too small" during the ramp at -40, -25 and -10 C, so a power-up that stops so is run again at 100 ns, and then at trtol=1 as well. That sample now takes 228 s of CPU against 316 s, and the same seed at slow_cold 178 s against 315 s, with the same vbg figures within 0.1 ppm/C.

Array pitch of the npn units
----------------------------

At a 7.0 um pitch the pSD rings of neighbouring npn13G2 units were 0.30 um apart, under the 0.31 um of rule pSD.b, in 100 places. The array is drawn at a 7.2 um pitch.

Wire loads in the drawn schematic
---------------------------------

LVS refused the core's schematic while it still held the estimated wire loads, because cparasitic is an ideal element. They were removed from hemcurve_core once it was drawn, since the extraction brings its own.

Exit code of the layout script
------------------------------

Under klayout -zz, sys.exit with a message exits 0, so a failed check in layout/core.py passed. The script prints the message and exits 1.

Layout fault after the array change
-----------------------------------

The patch that leaves one Q2 emitter open applied with fuzz to the new array, at a place that had become a dummy, so nothing was removed and lvs passed. It was rebuilt against the 16 by 16 array.

Clamp-loop operating point at sf, 125 C
---------------------------------------

At the sf, 3.6 V, 125 C crossing the operating point from the nodesets of the settled power-up went to NaN. The loop bench now powers up 25 C nearer room temperature and walks the temperature to the corner in 1 C dc steps when the direct operating point fails. Walking first at every corner failed at fast_hot, where the operating point at 100 C does not converge, so the direct route is tried first.

Floating switch gates at zero supply
------------------------------------

In the mismatch breakdown, one power-up at -40 C (sample 2 of CI's seed set, every group's mismatch on, schematic) found no initial operating point, with a singular matrix at the gate of a ladder switch. With vdda at 0 both devices of the gate driver are off and the 0.5 pF gate cap is open, so at -40 C the gate has almost no DC path. rshunt=1e15 on every node gave that sample an operating point, with the same VBG as 1e14 and 1e16 within 1 uV, but it made power-ups at fast_hot's process and supply near 10 C stall in the first 2 us of the ramp (more than 10 minutes, against 6 s without it). It was therefore dropped, and the breakdown lists the samples that give no figures.

Slow power-ups at ff near 40 C
------------------------------

The power-up grid of the drift_methods bench at fast_hot ran past the runner's 20-minute limit for one deck, twice. At ff and 3.6 V a single power-up at 40 or 45 C took 4 to 6 minutes on the extracted core, against about 15 s at 20 to 35 C, with an ordinary number of time points (about 1250), so the time goes into Newton iterations and not into a longer waveform. Six such power-ups in one deck passed the limit. Every power-up now runs in a deck of its own. The same limit stopped seed 1 of ``make drift-mismatch`` at fast_hot on a machine loaded three times over. Run alone in its folder with the drift bench once the load had fallen, that seed gave 24.48 ppm/C in 254 s.

Model trim yield at fast_hot
----------------------------

The model's trim yield at fast_hot is 98.32 % in the clean-clone CI run, under the 99.73 % of its project row, with 99.83 % at slow_cold and 100 % at typical. The samples that fail drift more than 30 ppm/C after trim, and 0.1 % of them are out of the trim's reach. Turning on one group of the model's mismatch at a time (``make model-breakdown``, 3,000 samples at fast_hot) puts the spread of the slope after trim at 8.2 uV/C in all (yield 98.07 % on these samples), 6.8 of it from the mirror thresholds (core mirror 4.3, stack sinks 4.3, stack feeds 3.4) and 3.4 from the npn units, on a mean slope of +12.5 uV/C. A threshold offset in a mirror whose gm/id falls as 1/T gives a nearly constant error, which a PTAT trim turns into slope. In the same study, halving the sigma of the sinks and the stack feeds gives 99.50 %, dividing every mirror's sigma by the square root of 2 gives 99.67 %, and halving it, the drawn core's mirror included, gives 99.80 %.

Two changes were tried on the transistors, each with ``signoff sim`` of the startup and headroom benches at typical, slow_cold and fast_hot on the extracted core. With the stack feeds and the stack sinks at four times their gate area (W and L both doubled), the whole circuit settled at a false state with vbg at 2.23 V at typical and MP7, MP44, MP9 and MP45 in triode. With the sinks alone at four times their area, the start-up failed: vbg was 127 % off 50 us after the ramp at typical, and a stack npn reached 2.4 V VCE during the ramp at fast_hot. The sink references and sinks then hold about 25 pF on np, which I_P charges in about 12 us, so the stack is fed before it is sunk. Neither change was kept. The row stays open at its best figure, and it needs mirrors of about four times the area, the core's included, with a start-up that charges them.

Unit npn with a fixed emission coefficient
------------------------------------------

The first fit of a unit npn's VBE took IS, EG, XTI and one NF, and missed the kit's npn13G2 by up to 1.46 mV between 5 nA and 500 nA from -40 to 125 C (typical, model bench's unit run). The slope of VBE against ln IC grows faster than VT, because the kit's VBIC card has an emission coefficient that rises with temperature (TNF). The fit now takes NF(T) = NF (1 + TNF (T - 300.15 K)) with the kit's IS form (EA, XIS), and the largest error is 0.43 mV, at 5 nA and 125 C, below the currents that the circuit uses there.

Mirror ratios at 125 C
----------------------

With each mirror ratio fitted as a cubic in temperature, the model ran 0.50 mV low at 125 C at typical against the transistors, and at most 0.19 mV at lower temperatures. Every PMOS copy's ratio to Q2's collector current rises by the same 0.8 % from 110 to 125 C, so the term is a leakage into the reference (the collector junctions of Q2's units) rather than in the copies. Each ratio now has a leakage term that grows e-fold every 12 K up to 125 C, which cuts the fit error of the ratios from 0.21 % to under 0.002 % and the model's largest difference at typical to 0.11 mV.

Ladder segments and switches
----------------------------

The first ladder fit took a resistance for each segment and for each switch, ten values from the 32 codes, and returned a segment of 3060 ohm where 850 ohm was drawn (pytest, a ladder of known values). Only the sum of the switch resistances and the difference between a segment and its switch are set by the codes, so the fit now takes the ladder with every segment shorted and what each segment adds.

LU.b on the drawn core
----------------------

The project's rule script, which counts contacted p+ ties only, measured 59.0 um from the collector contact of an npn in the array's middle rows to the nearest tie, against 20 um, while the kit's DRC deck passed the core because it counts the uncontacted pSD ring of each npn as a tie. Four contacted ptap strips, 0.48 um wide, now run down the array's column gaps at x = plus and minus 14.4 and 43.2 um, tied to vss at the top and bottom lines. The farthest N+ point is now 14.3 um from a tie, and DRC, LVS and the core's delta VBE row still pass.

Register floorplan and hold buffers
-----------------------------------

A core narrower than the platform's TopMetal power straps stopped the flow with PDN-0185, so the register's core is 72 um by 56.7 um. A hold slack margin of 0.3 ns added 22 hold buffers to a register of 45 cells; at 0.1 ns none are added and the hold slack at the fast corner is 0.196 ns.

vref above vdda less a threshold at power-up
--------------------------------------------

The first buffer had plain Miller compensation (the capacitor from out1 through its nulling resistor to vref) and no hold. During the 10 us ramp out1 stayed tied to vref through the 25 pF capacitor while vdda rose, so the output PMOS turned fully on and vref followed vdda less a threshold to 2.4 V. It was still at 1.40 V 150 us after the ramp, because only the 0.75 uA sink discharges 50 pF (ngspice power-up at typical, schematic). A larger capacitor from vdda to out1 does not help: out1 must track the ramp through the Miller capacitor, about 8 uA at 0.33 V/us, against a first stage of 0.5 uA.

Overshoot and limit cycle with cascode compensation
---------------------------------------------------

Returning the compensation capacitor to the right folding node (cascode compensation) let vref slew without dragging out1, but at the kick the tail current flooded fold2 before nbias was up and pushed vref to 2.7 V. With a hold that pulled out1 to vdda and vref to vss until nbias was up, vref overshot to 1.27 V on release and then cycled around 0.58 V for over 100 us. The broken loop showed why: at 0.25 uA the folding cascode's transconductance and the 25 pF capacitor put a pole near 45 kHz, which left the loop gain flat just under 0 dB from 30 to 300 kHz and a gain margin near 1 dB (standalone buffer deck at typical, ideal bias).

The buffer went back to Miller compensation with a nulling resistor (15 pF and 200 kohm), which gives 64.8, 68.0 and 60.7 degrees at typical, slow_cold and fast_hot in the buffer bench of the CI run of 2026-12-26 (schematic buffer, extracted core). The hold now pulls out1 only to the output PMOS's threshold, through a diode-connected PMOS that follows the ramp, and holds vref at vss until the folding sinks' bias is up. On release the first stage only has to slew the capacitor through vref's own 0.6 V, at 33 mV/us, and the start-up bench of the same CI run gives vref's error from 50 us after the ramp as 0.015, 0.484 and 0.005 %.

No operating point with the hold's switch on the vdda side
----------------------------------------------------------

With the hold's switch between vdda and the diode, the diode's source node floated once the switch opened. In the buffer bench at typical (signoff sim, schematic buffer, extracted core) Newton failed from the nodesets of the settled power-up, and gmin and source stepping ran for 7 minutes before giving up. The switch now sits between out1 and the diode, so the diode keeps its node one threshold below vdda, and the operating point converges at once.

No operating point at 10 uA from a current source
-------------------------------------------------

The buffer bench first drew the 10 uA load with a current source. In its run at typical (signoff sim, schematic buffer, extracted core), from the nodesets of the no-load point, Newton failed, and source stepping drove vref to -0.32 V. The load is now a 60 kohm resistor to vss, which draws 10 uA at 0.6 V and has a solution at every level.

Cascoded load in triode at fast_hot
-----------------------------------

With a cascoded PMOS mirror as the first stage's load, the headroom bench at fast_hot gave -29.4 mV of saturation margin on the cascode at out1 (signoff sim headroom at fast_hot, schematic buffer, extracted core). At ff and 125 C the output PMOS needs only 0.47 V of VSG at 0.75 uA, so out1 sits 3.13 V above vss at 3.6 V, higher than the load cascode's source. The load is now a simple mirror of 8 um by 24 um devices, and the thinnest buffer device at fast_hot is the sink bias at 113.9 mV.

Buffer offset over mismatch
---------------------------

Ten mismatch samples of the buffer bench at typical (signoff sim, schematic buffer, extracted core) gave an offset sigma (vref less the divider's tap) of 0.84 mV, over the 0.8 mV budget, and 100 seeds of the buffer alone on ideal bias (an ngspice deck of the schematic buffer at typical) gave 0.68 mV. Enlarging one group at a time over the same 100 seeds (the input pair to four times its area, the sinks and the load to twice their length) put the folding sinks first, then the input pair, then the load mirror. Making the sinks and the load larger slowed the circuit down. Four times the area on every NMOS unit put an estimated 9 pF on nbias, which charges at a quarter of I_P, so the hold released after 45 us and vref settled 135 us after the ramp at slow_cold. Four times the area on the load put its mirror pole near 130 kHz, which cut the phase margin at fast_hot to 52 degrees and gave an overshoot to 0.66 V at slow_cold. The input pair went to 40 um by 20 um, which loads only the tap and vref, and every NMOS unit of the buffer got 0.1 V of rhigh degeneration, which halves the sinks' share without adding capacitance to nbias. The same 100 seeds now give 0.47 mV, and the 30 seeds of the CI run's trim bench 0.614 mV.

No operating point at 2.7 V for the datasheet's line run
--------------------------------------------------------

The datasheet's line run (psrr at typical process and 27 C with vdda at 2.7 V) found no operating point from the nodesets of its settled power-up with the buffer in the circuit, so the line regulation and the supply rejection at 2.7 V are recorded as not measured. The psrr, loop and buffer benches converge at the three sign-off corners and at the five crossings with 2.7 V. The cause was not found in that landing.

It was found later. Plain Newton failed even from nodesets of the exact converged solution. The core's 112 dummy npns have base and emitter on one net, so they are off, and ngspice starts every npn as if it conducted. From there an off npn13G2 swings between two states and never settles (a single npn13G2 below about 0.3 V of VBE fails alone, and the whole circuit converges in about 1 s without the dummies). At 2.7 V gmin stepping then ran into a singular matrix in the trim ladder. Every npn whose base and emitter are one net is now marked off before the operating point, which sets only its starting point, and gmin stepping stays the fallback with a step factor of 3. Plain Newton converges in 19 to 27 iterations at every corner and at 2.7 and 3.6 V.

vref read before it settled in the trim bench
---------------------------------------------

The trim bench first read vref and the tap at the end of each 20 us code window. In the datasheet's trim run at typical (schematic buffer, extracted core, before the buffer's last sizing) vref lagged the tap by 0.15 to 0.31 mV after a one-bit step and by 9.6 mV after the carry from -1 to 0, so the offset and residual figures measured settling, not the buffer. The bench now takes the offset from its first window, lengthened to 100 us, and vref at the trimmed code as vbg there times that window's ratio of vref to vbg.

That product was not a reading of vref at the trimmed code. The bench now reads vref at the end of every window and 5 us before it, and takes the trimmed code's reading where the two agree within 50 uV, code 0 being read in its first window. Where they do not, vref and the tap are read from a power-up at the trimmed code, which runs on 50 us at a time, at most four times, until two readings 10 us apart agree within 50 uV. At typical without mismatch, with the buffer's PMOS output stage, vref still moved by 1.66 mV in the last 5 us of the window of code 1, the trimmed code, and the power-up at code 1 read 0.599537 V, the same as the product to 1 uV.

The code steps now run with a largest time step of 1 us in place of 100 ns. The largest step between codes moved by 3 uV at most (step_pct 0.18458 against 0.18467 % at typical, 0.18280 against 0.18300 % at slow_cold and 0.18038 against 0.18065 % at fast_hot), and the code steps of CI's first mismatch seed at typical took 83 s of CPU against 113 s, which pays for the power-up at the trimmed code (11 to 14 s) that the buffer's PMOS output stage needed there and at every sign-off corner.

vref read in its overshoot by the drift bench
---------------------------------------------

The drift bench read each power-up of its temperature grids at 60 us. With the buffer's PMOS output stage vref was then still moving (0.86 mV from 50 to 60 us at 27 C at typical) and at slow_cold still in its overshoot, so the vref drift of CI's first mismatch seed read 22.09 ppm/C at slow_cold, where its settled readings give 5.32, and 12.17 ppm/C at typical, where they give 14.30 (the drift command outside signoff sim, on the header that signoff writes for seed 1). Every power-up of the bench is now read at 50 and 60 us, and while vbg or vref moved by more than 10 uV between the two readings the same transient runs on by 30 us (ngspice's stop and resume) and is read again 10 us apart, at most four times. A power-up still moving after that fails the bench with both readings. The bench prints the extensions taken, 14 in that sample at typical and 27 at slow_cold. With the follower output the count is eight, because the power-up at 27 C of some mismatch samples took four (signoff sim drift at typical, 3 samples). Since the off npns start off, the operating point from the settled nodesets converges under mismatch too, so mismatch samples take the dc walk in 1 C steps, as the corners do, and the 15 C power-up grid stands in only where the walk fails.

Follower output: hold released late, out1 parked low
----------------------------------------------------

In the first cut of the follower output the hold's pull-down was an NMOS unit on nbias, and the park current was a sixteenth of I_P from pbias. The hold released only at 14 to 16 us at typical and 20 to 22 us at slow_cold, and the park current could not charge the 30 pF compensation capacitor, so out1 sat at 0.11 to 0.17 V instead of the follower's threshold. vref reached 0.59 V only 60 us after the start at slow_cold (ngspice power-up decks of the whole circuit with the schematic buffer and the extracted core). The pull-down is now a short 4 um by 4 um NMOS on nbias, which wins as nbias rises, and the park current comes from a 1 um by 20 um PMOS that the hold switches on, a few uA that charge the capacitor during the ramp. The hold releases by 9 us at every corner.

Follower output: the tap kicked by the input pair
-------------------------------------------------

With the first design's 40 um by 20 um input pair the tail rose by about 0.6 V while vref came up, and through the tap-side device's gate capacitance, whose well is on the tail, it pushed the tap 37 mV above its settled value. vref followed and overshot by 3.8 % at typical (same decks). A well on vdda removed the push but coupled the ramp of vdda into the tap (0.635 V at 10 us). A 10 pF tap cut the overshoot to 0.44 % but was too slow, with vref 0.2 % low 60 us after the ramp at slow_cold. The pair is now 20 um by 10 um, a quarter of the area, with the 5 pF tap. vref's overshoot in the start-up bench is 0 to 0.15 % over the four loads and three corners (signoff sim startup).

Follower output: the slew boost
-------------------------------

The first boost switched two pbias units by the timer. When they switched off, their drains coupled into pbias and vbg dipped by 1.6 mV at 40 us. A boost tail from a PMOS whose gate is the timer itself loads no bias line, but it gave several uA at fast_hot, and with a fixed dead zone of one NMOS unit it kept acting at balance, where a ninth of its tail was more than the dead zone. vref overshot by 9.0 % at fast_hot and 1.7 % at typical (same decks). The dead zone is now four times the tap-side device's own share, so the boost stops within about 45 mV of the tap whatever its tail current.

With the boost pair's wells on its tail, the fading tail still pulled the tap through the tap-side device's gate capacitance. Tap and vref crept by 0.44 mV from 50 to 150 us at typical, while vbg moved by 16 uV, and the drift bench's power-ups at 27 C took up to four extensions. The boost pair now sits in a well on vdda at 2 um by 2 um, and the timer's capacitor is 0.5 pF, so the boost has faded about 40 us after the release. The tap moves by 57 uV over the same time, and vref's start-up error from 60 us is at most 0.053 % over the four loads and three corners (signoff sim startup).

Follower output: load mirror at fast_hot
----------------------------------------

The self-biased cascode load first had 0.8 Mohm of rhigh and 8 um by 4 um cascodes. Its mirror devices had 98 mV of saturation margin at slow_cold and 29 mV at fast_hot, where rhigh is about a fifth lower (signoff sim headroom). 1.3 Mohm and 8 um by 2 um cascodes give 157 mV at fast_hot, and the buffer's thinnest device is the bias unit at 113.9 mV there.

Follower output: error 20 us after a supply step
------------------------------------------------

With 20 pF of compensation (unity gain near 19 kHz at slow_cold) vref was still 0.83 % high 20 us after a 1 us step from 2.7 to 3.6 V at slow_cold. It follows vbg's own 8.9 % glitch through the tap, and the loop's time constant sets how long it lags. 14 pF puts the unity gain near 25 kHz, the line bench gives 0.68 % (signoff sim line at slow_cold), and the phase margin is 59 degrees at fast_hot.

System bench at four loads
--------------------------

The code-load row must hold over vref's load range. Four parts on one register in one deck took 660 s of CPU at typical, against about 113 s for one part, so the row takes vref's load as deck parameters and signoff runs the deck at each of the four loads. Each run still took 113 s with a 1 us step limit, because the register's clock ran for the whole 300 us. The clock now runs only from 14 periods before the first bit to 12 after it, and a run takes about 33 s with the same figures (signoff sim system at typical).

Follower output: overshoot with no load and 50 pF
-------------------------------------------------

The overshoot row is met with the 10 us ramp at the three sign-off corners (Follower output: the tap kicked by the input pair) and at seven of the eight crossings. At the eighth and at other ramps vref overshoots with no load and 50 pF, while the other three loads stay within 0.20 % (``make crossings`` and ``make ramps``, schematic buffer, extracted core).

.. list-table::
   :header-rows: 1

   * - ramp
     - corner
     - vref overshoot (%)
     - vref after the slew
   * - 10 us
     - ss_cold_bcs crossing
     - 1.240
     - 7.4 mV above its settled value at 20.3 us, 6.3 mV below at 28.8 us, within 0.2 % from 36 us
   * - 100 us
     - slow_cold
     - 1.131
     - passes its settled value at about 105 us, 6.8 mV above it at 110 us, within 0.2 % from 121 us
   * - 1 us
     - fast_hot
     - 3.177
     - 18.9 mV above its settled value at 8.4 us, 49.7 mV below at 16.3 us, within 0.2 % from 32 us

At the 100 us ramp vbg peaks 1.04 % above its settled value at 86 us, near the end of the ramp, but it is back within 0.02 % by 105 us, when vref passes the tap, so vbg's own overshoot does not make vref's. A 20 ns step limit gives 3.191 % at the 1 us ramp, so the figure does not come from the time step either. The slew ends in an overshoot and an undershoot in the one load case with the least phase and gain margin in the buffer bench (57.7 degrees and 21.8 dB at ss_cold_bcs, no load and 50 pF). These runs were made before the compensation got its zero. A 150 kohm rppd in series with the 14 pF now puts a zero near the follower's pole at 50 pF and no load, which lifts that case's phase margin from 59 to 79 degrees at fast_hot and 61 to 83 degrees at slow_cold (signoff sim buffer). At the ss_cold_bcs crossing vref's overshoot is then 0 % at every load (signoff sim startup on crossings/hemcurve.toml), and the line bench's error 20 us after the edge falls from 0.68 to 0.60 % at slow_cold. The zero costs vref's least supply rejection about 3 dB (31.8 dB at slow_cold, against 25 dB) and its start-up error rises to 0.26 % at slow_cold with 10 uA and 10 pF. The Studies page gives the ramps again on the present circuit, and the Crossing corners page the crossings after the zero, where vref's overshoot is within its row at every crossing.

Settled power-up at the sf_cold crossing
----------------------------------------

The loop and buffer benches start from a power-up with a 1 us step limit. At the sf_cold crossing it stops with a timestep too small 1.70 us into the ramp, at one of the core's npn units (x35), so neither bench gives figures there and their five rows are not measured (``make crossings``). The headroom and start-up benches power up the same circuit at that crossing with 50 ns and 100 ns limits and run through. The psrr bench starts from the same power-up and is not among the crossings. The drift bench's power-ups repeated a run that stopped this way at 100 ns, and this power-up did not. It now does too, and at sf_cold the loop and buffer benches give 77.7 and 79.9 degrees, with every row of theirs met (signoff sim loop buffer on crossings/hemcurve.toml, after the buffer's zero). The Crossing corners page holds the run after the change.

Timestep too small in the trim bench's mismatch samples
-------------------------------------------------------

In the clean-clone CI run after the compensation got its zero, 6 of the trim bench's 30 mismatch samples stopped with a timestep too small 12 us into the power-up, on one of the core's off dummy npns (x35), at the bench's 1 us step limit with trtol=7 and again at 100 ns with trtol=7. The same decks ran through with the zero shorted, with the extracted core's npns at selft=1, or with trtol=1 at the 1 us limit. A 0.5 pF capacitor on out1 mended five of the six, not the sixth. Runs that stop this way now go again at the same step limit with trtol=1, and then at 100 ns (``run_stepped`` in ``hemcurve/simulate.py``), which the trim bench, the model's ladder run and the small-signal benches' power-ups share. All six samples ran through at 1 us with trtol=1 (their 740 us decks by hand on the headers that signoff wrote for them).

Headroom power-up at the ss_cold_bcs crossing
---------------------------------------------

With a 1 us step limit the headroom bench's power-up stopped with a timestep too small 1.8 us into the ramp at the ss_cold_bcs crossing, on the core's dummy npn x35 (``make crossings`` after the compensation's zero). It now runs through ``run_stepped`` as well, and falls back to 100 ns there: 113.5 mV of saturation margin at ss_cold_bcs and an unchanged 157.4 mV at typical (signoff sim headroom on crossings/hemcurve.toml and signoff/hemcurve.toml), and the Crossing corners page holds a later run in which every row is met there.

Code load during the start-up
-----------------------------

With both supplies ramping together and code 15 loaded 1.2 us after the ramp, vbg never settled at slow_cold with vdda at 3.6 V: from 60 us on it swung between 0.64 and 2.27 V, a cycle about every 2.9 us (power_up_code bench, error 70.95 %). Code -1 did the same. The code arrived while vbg was still near 1.24 V from the power-up. The gates of the four low switches of the ladder fell from 3.6 to about 1.2 V within 0.6 us, the charge they pulled from the ladder drew emit2 down, the clamp loop followed with base2 down to 0.51 V, and the start-up kicked. The kick pulled pbias to about 1.75 V, and the pull-up of the power-on clear, a copy of pbias, then overpowered its detector at vdd_logic 1.08 V. The clear re-asserted, every shifter went back to code 0 while the kick drove vbg to 2.27 V, and the clear released again with vbg high, so the cycle repeated. The pull-down of each switch gate's driver is now 160 um long in place of 40, a quarter of the current on the opening edge, and a keep pair (an NMOS on vdd_logic in series with one on release) holds sense low once released for as long as vdd_logic is up. With the keep pair alone the core dropped out once and settled by about 17 us; with the slower edge vbg stays above 0.952 V after the load and the start-up does not kick (ngspice decks from the bench's run, 60 us). The bench now gives at most 0.029 % at every sign-off corner with vdda at 3.6 V and codes 15 and -1 (signoff sim power_up_code). Every run of this note simulates the extracted core and the other six cells' schematics. The keep pair's lower device was first 4 um by 0.45 um. In the clean-clone CI run with it, 17 of the trim bench's 33 runs stopped with a timestep too small on the core's dummy npn x35 and went again with trtol=1, against 6 of 33 before, and CI took 252 CPU-minutes. Its first 40 us, run on the 33 decks of that CI, stopped in 20 of them with that device, in 10 with the circuit before both changes and in 7 with the device at 1 um by 4 um, which turns the keep pair on more softly as release rises; it holds the clear released through the kick as well (the keep pair alone, slow_cold at 3.6 V).

Crossing page without a corner's own run
----------------------------------------

The first crossing page after the power_up_code bench listed that bench as failed at every crossing, with no log. crossings/report.py read the run of each corner itself as well as the runs of its rows' conditions, and signoff makes no run of the corner itself when every row of a bench sets conditions, as both rows of power_up_code do. The report now takes the corner's own run only where a row sets no conditions or no row judges the bench (tests/test_crossings.py), and the page written again from the same runs meets every row.
