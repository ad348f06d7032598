.. ============================================================================
.. design_notes.rst   Design failures met on vitora, with cause and fix
.. ============================================================================

=====================
vitora design notes
=====================

Each note gives what failed, its cause and the fix. Figures name the run that
made them, and all of them come from schematic netlists.

1 Sequencer and gain transient
==============================

1.1 One-hot register captured a wrong state
-------------------------------------------

In the first typical gain transient the one-hot lines read 0, 0, 0, 1, then
1 and 0 high together, then 1 again, at polarity 1. The same gate netlist in
Icarus rotated correctly. Run alone in ngspice with the bench's clock buffer
(sg13g2_buf_1) driving all 23 flip-flops, the register went from state 1 to
no state at all. With a 10 ns maximum step the same netlist rotated
correctly, so the race between the counter and the one-hot register was
resolved wrongly by too long a time step at the clock edge.

Fix: synthesis puts an sg13g2_buf_8 root buffer on each clock (clkbufmap),
and the gain bench writes every rising clock edge as ten 0.2 ns PWL
segments, so the solver must step through the flip-flops' switching. The
gate netlist alone then rotated correctly with a 1 us maximum step. The gain
transient counts every clock period in its windows whose state is not the
next one (own row rotation), so a recurrence fails the run.

1.2 Gain transient had no operating point
-----------------------------------------

With en low at the start the op-amps carry no current, and the initial
operating point of the gain transient failed with 'timestep too small' at
the bridge. The supplies and the excitation now ramp from zero in 1 us and
the transient starts with uic, which is also how the part powers up.

1.3 Held states did not converge under mismatch
-----------------------------------------------

Sixteen DC operating points of vitora_core converged at typical without
mismatch (mean error -0.00168 %), but with a mismatch sample the second
point failed gmin and source stepping at a switch-driver latch node
(xd_en.xb) and fell back to a transient operating point that did not end.
Raising the iteration and stepping counts, or adding rshunt, did not help.
The held bench now runs one transient from a supply ramp, steps the state
lines through the eight states with the excitation reversed in the middle
of each 16 us state, and reads each level over the microsecond that ends
0.5 us before it changes. The typical mean error was -0.00228 % this way.
The 0.0006 % between the two methods is settling and solver tolerance.

1.4 ngspice control-language traps
----------------------------------

In a let expression, '>' is read as output redirection, so comparisons use
gt and lt. meas avg with from and to computed in a foreach loop failed on
the first pass with 'out of interval' and reported a different end time on
the next, so the window averages are taken in Python from wrdata output.

1.5 A pin driving a lone gate stopped the solver
------------------------------------------------

Runs stopped with 'timestep too small' at clock edges, with the trouble
reported on nets that drive a single gate and carry no other load (clk
between the bench buffer and the sequencer's root buffer, a bench buffer's
inner net, a switch bench's clock input). The same deck with another stop
time passed, so the failure depends on the step sequence. Every pin and
control net of vitora now carries its estimated wire load, and both clock
edges of the gain bench are written as ten segments.

1.6 Power-up ramp stopped at the slow corner
--------------------------------------------

The timed 20 us slice of vitora at slow stopped 0.5 us into the supply ramp
with 'timestep too small', the trouble reported on a bridge node, when vddl
was at about 0.54 V and the 51 level shifters were flipping together. The
same happened with ideal bridge resistors, a larger gmin, rshunt, itl4 = 100,
a later excitation ramp, vddl ramped first, and a 5 us ramp. An operating
point with en high instead of the ramp failed gmin stepping at slow. The
bench bridge now has the capacitance of its cable, about 7 pF on each force
and sense wire, and the slice then ran through the ramp.

1.7 Co-simulated sequencer stepped twice per clock
--------------------------------------------------

In the first gain transient with the co-simulated sequencer (slow corner)
the ring read 32 rotation errors and the one-hot lines piled up (1 and 3
high, then 1, 3, 5 and 7). The RTL, printed from inside the wrapper, stepped
on both clock edges. The adc_bridge gave an unknown value between its
in_low of 0.45 V and in_high of 0.55 V, and Icarus counts both 0 to x and
x to 1 as rising edges. The two steps fell in one instant, and the
dac_bridge kept only one of the two output changes. Fix: one threshold at
half of vddl (in_low = in_high). The same bench then rotated once per clock
at slow, from the fourth clock edge after en as designed.

1.8 Slow power-up of the gain transient
---------------------------------------

With the co-simulated sequencer the slow gain transient ran through the
supply ramp at both polarities (signoff sim gain at slow, commit 15b8029),
so the stop of the first cut's gate netlist in the ramp (6.1) is gone from
the gain bench. The gate netlist now runs at transistor level in its own
bench, seq_gates, which starts with vddl already up and en low.

1.9 Held and linearity levels read between the solver's points
--------------------------------------------------------------

The linearity sweep as one transient first used 2 us levels read over a
0.5 us window, and gave 0.033 % at typical against 0.00012 % from the
first cut's operating points. Two causes were found in the waveforms. Once
settled the solver steps up to 1 us, so a short window averaged the straight
line to a point still inside the previous step. The output also still moved
by up to 0.1 mV at the end of a 2 us level, by a different amount at each
level. Fix: every level is read at its end, which is a corner of the
excitation's PWL, so the solver has a settled point exactly there, and each
level lasts 5 us. The typical figure is now 0.00046 % (signoff sim linearity
at typical, commit 15b8029) and the run took 249 s of CPU. The held bench
reads its levels the same way. On the same held waveform the window gave a
mean error of -0.00352 % and the point -0.00259 %, against -0.00228 % from
the first cut's 16 us states.

1.10 Gate netlist at transistor level
-------------------------------------

The seq_gates bench runs the synthesised sequencer in ngspice from reset at
a 20 MHz clock and compares all 50 outputs with the RTL, sampled 2 ns before
each rising edge. At reltol 1e-3, or with trtol raised to 20 or 50, the fast
run stopped with 'timestep too small' about 1 ns into a clock ramp, at an
input buffer. With one PWL segment per 2 ns edge the slow run stopped the
same way, and 0.5 ns edges stopped at typical. The bench therefore keeps the
project's reltol of 1e-4 and writes each edge as five segments. Device
evaluation sets the cost, about 15 s of CPU per clock at typical and fast and
33 s at slow, so the stimulus is 25 clocks long and each clock exercises
something (release with pol high, a pol change at a rotation boundary, a
strobe with test low, a 2.5 ns and a 1.5-clock strobe in test mode, a pol
change in test mode, and en dropped mid-period). All 1250 compared bits
matched at the three corners (commit 56ebf12), in 387, 837 and 285 s of
CPU. With the buffer of one output replaced by an inverter in a scratch
copy, the bench counted 25 mismatches.

The gate netlist's module has the RTL's name, so the Icarus bench that runs
both side by side on the kit's Verilog models compiles a renamed copy of the
netlist. Icarus does not support the kit models' edge-sensitive specify
paths and simulates them with zero delay, so that bench compares function,
not timing.

1.11 Transients stopped at start-up and switching events
--------------------------------------------------------

With the switch driver of 4.4, runs stopped with 'timestep too small' at a
few events, each time at another one. Held mismatch samples 13 and 18
stopped about 0.2 us after en rose (trouble at bias_enb), the slow held run
at polarity 1 stopped at the state change at 30 us (trouble at the delay
node of the bias-enable driver), and with rshunt = 1e12 in every bench the
typical gain transients stopped 0.24 us after en rose (trouble at the bench
bridge) while those held runs went through. A step ceiling of 0.5 us and a
transient Newton limit of 50 did not help, and the first-order gear method
was far slower. The same run at reltol 5e-5 went through each of these
events. The gain and held benches therefore repeat a transient that stopped
this way at reltol 5e-5 and then 2.5e-5, keep the log of every attempt, and
print the number of repeats (held_repeats, rotating_repeats). A tighter
reltol only adds accuracy. rshunt stays in the start-up bench alone, where
it ended a 15-minute matrix factorisation of unpowered nodes at slow.

2 Op-amp
========

2.1 Low gain with an NMOS output stage
--------------------------------------

The first cut had an NMOS common-source output. Its gate, the first-stage
output, sat at 0.6 to 0.9 V and left the NMOS cascodes at a low drain
voltage, so the DC gain was 68.8 to 76 dB. The output stage is now a PMOS
common source with an 80 uA NMOS sink, which puts the first-stage output
0.6 to 1.0 V under vdda. The gain into 8.75 kohm is now 97.9 dB at fast and
110.8 dB at typical (opamp bench).

2.2 Fold sinks in triode, cascode under the output device
---------------------------------------------------------

The replica resistor of the PMOS cascode bias was drawn at half its planned
width, 25 instead of 50 kohm, and left the fold sinks in triode. It is now
rppd 0.5/115 (60 kohm). With -20 uA into the load at fast the gain fell to
93.7 dB because the output cascode was squeezed under the output device's
0.59 V source-gate voltage, so the PMOS cascode and mirror were widened to
32/2 for a lower saturation voltage.

2.3 Gain loss at 150 C
----------------------

At 150 C the gain was about 10 dB under the hand estimate, from about 1 nA
of avalanche current in an NMOS cascode with 2.3 V across it. A diode under
the cascode bias (XNB3) raises the fold node to about 1 V, and the fold sinks
are 4 um long.

2.4 Slew rate
-------------

The first slew rate was 2.05 V/us because a folded cascode slews at twice
the cascode current, not at the tail current. The cascode current is now
6.25 uA and the Miller capacitor 3.5 pF instead of 4 pF. The rate is 2.9 to
3.4 V/us at the corners with a 10 uA reference, and 2.14 V/us at slow with
the 7.5 uA that the bias really gives there.

2.5 Common-mode loop margin
---------------------------

The common-mode loop first had 53 degrees, because the ring's resistance
with the switches' junction capacitance adds 18 to 20 degrees of lag at the
crossing. The nulling resistor was raised from 2 to 6.8 kohm, which places a
zero near the crossing. A plain series voltage injection read 6 degrees
high, because at 4 to 6 MHz the op-amp's input capacitance is no longer small
against the ring's sense impedance of about 38 kohm. The loop bench breaks
each loop twice, once by voltage and once by current injection, and
combines them (Middlebrook, Measurement of Loop Gain in Feedback Systems).

2.6 Op-amp not off without its reference
----------------------------------------

With no reference current the output gate floated and the op-amp drove about
133 uA into a resistive load. Three small devices (XPD1 to XPD3) pull that
gate to vdda when no reference current flows, at about 0.5 uA while running.

2.7 Cascodes near the edge at fast
-----------------------------------

The PMOS cascode bias was set by the reference current through a 60 kohm
replica resistor. In a constant-gm bias that current falls as 1/R, so the
drop rose at fast, and XPC1 and XPC2 sat only 21 and 42 mV above
saturation there with the op-amp fed from vitora_bias. Fix: XPR, a narrow
copy of the mirror with its gate on vcp, sits in triode under the cascode
replica XPB3 and drops about 1.8 times the mirror's saturation voltage at
every corner. A proportional drop alone still left under 0.1 V at fast, so
the cascodes were widened to 128/1, the mirror made 16/3, and XPO made
40/0.8, whose larger source-gate voltage gives XPC2 room. The smallest
margin is now 0.120 V (XPC2 at fast, 20 uA out of the output) and 0.140 V
(XPM1 and XPM2 at slow), from make saturation on the schematic (commit
ce4a4fa, doc/records/opamp_saturation.csv).

The repair cost some speed. At slow the slew rate fell to 2.06 V/us
(target 2 V/us), the loop bench's worst margins to 72.1, 68.8 and 63.9
degrees at slow, typical and fast (from 79.9, 77.2 and 72.5), and the model
bench's error area at slow to -1.02 ns (from -0.32 ns, limit 1.6 ns), each
from signoff sim on the schematic op-amp with the ring extracted. Every row
stays met.

3 Bias
======

3.1 Hidden second start-up path
-------------------------------

In the first cut the start-up sense pull-up drew from the PMOS gate line.
With the start-up drive's gate tied off the bias still started at slow,
16.5 us after en, because the pull-up itself fed the core, so a fault on the
drive would not have failed the start-up row. The pull-up now has its own
diode from vdda, and the copy with the drive opened reads 100 % at slow.

3.2 Start-up pull-up too strong
-------------------------------

A plain long PMOS pull-up with its gate at vss drew 150 to 180 nA, over 1 %
of the bias, even at w = 0.15 um and l = 100 um. With its gate on the NMOS
mirror line and a series diode it draws 3 to 42 nA once the core runs.

4 Switches and ring
===================

4.1 Ring switches too large
---------------------------

With 4u/8u force and output-sense gates, one state change cost an error area
of 0.94 ns times the output at typical and 1.32 ns at slow in a run with
model op-amps, against the 1.6 ns budget, because the six drains on each
node are recharged through the ring at every step. All 48 gates are now
2u/4u. Shrinking only the inverting-input sense gates to 1u/2u made the area
larger (0.76 ns against 0.33 ns).

4.2 Dead time near its upper limit
----------------------------------

The first closing delay (rppd l = 100 um) gave 17.8 to 27.9 ns over the
crossings, only 2 ns under 30 ns at ss and 150 C. With l = 88 um the dead
time is 16.0 to 25.4 ns over every crossing, including sf at -40 C, 3.6 V
and 1.08 V (18.8 ns).

4.3 Polarity multiplexer off-resistance misread
-----------------------------------------------

At fast the off-resistance read 17 Mohm, because junction leakage to the
bodies was counted as switch current. The polmux bench now subtracts a
baseline run and reads 81 Gohm.

4.4 Switch drivers without vddl
-------------------------------

In the start-up bench at slow, a driver with its input low let g follow
vdda up to about 1.5 V during the first 5 us of the ramp, until vddl reached
about 0.54 V. With vddl held at 0 every latch settled with its switch closed,
so the bias ran with en low and F1 and F2 fought on every node. Both latch
pull-downs are off without vddl, and nothing set the latch. Fix: an always-on
long PMOS (XMU1, 0.3/100 um, 0.3 uA while the driver is high, now drawn in
four series sections, 4.7) lifts xb, and
a weak NMOS gated by xb (XMU2) clears x, so the switch opens and the bias
stays off. A 40 fF capacitor from xb to vdda makes xb follow a fast vdda ramp
before XMU1 carries any current, and the closing-delay capacitor now returns
to vdda, so the delay node starts high and the switch open. The start-up
bench has cases with vddl held at 0 and with vddl late. No switch closed and
the bias stayed under 0.005 % of its running current at the three corners
(signoff sim startup, commit e32b791), and the switch bench and its
sf crossing still flip with 17.8 to 23.7 ns of dead time.

4.5 Drawn ring
--------------

The first star pad joined the unit heads on Metal2 and the switch lines on
Metal3 through one Via2 array, so the force current crossed the array that
the sense taps sat behind, which is the case of finding R11 (about +0.006 %
in every state). R0's long link also had about 10 ohm more than the other
heads. Extracted with resistance, that ring read a ring_ratio of -0.0395 %
at typical against the limit of 0.05 %. Fix: all eight wires of a node meet
on one Metal3 pad, every head has the same four Via1 and four Via2, and R0
reaches N0 over a 6 um Metal3 link. R0's Metal4 link was first drawn beside
the N0 pad's Via3 array, which LVS found as an open net, and now covers it.

The layout fault was first planned as one unit drawn 1 % long. signoff's LVS
compares rppd lengths within 1 %, and a 78.38 um unit (1.005 %) failed LVS
as "XR3 is rppd W=1 L=77.6 in the schematic and W=1 L=78.38 in the layout".
The planted slip is therefore 78.3 um (0.9 %), which passes DRC and LVS and
moves ring_ratio to -0.76 %.

4.6 Ring extracted with resistance
----------------------------------

The ring was extracted once outside CI with parasitics = "rc", from a scratch
copy of its configuration (commit 086d42b). ring_ratio on that netlist and
the resistance from each contact to its star pad are given below. The
capacitance-only extraction that CI uses reads 3.8e-7 % at typical, 7.3e-8 %
at slow and 0.00138 % at fast, the last from leakage at 150 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst ring_ratio, RC extraction
     - Other states
   * - typical
     - -0.00178 % (state 5)
     - +0.00051 to +0.00089 %
   * - slow
     - -0.00163 % (state 5)
     - +0.00047 to +0.00082 %

The resistances are the same at every node.

.. list-table::
   :header-rows: 1

   * - Contact
     - To its star pad
   * - sp switch, nmos / pmos
     - 22.63 / 22.56 ohm
   * - sn switch, nmos / pmos
     - 23.29 / 23.22 ohm
   * - s1 switch, nmos / pmos
     - 21.83 / 21.75 ohm
   * - s2 switch, nmos / pmos
     - 21.65 / 21.58 ohm
   * - each unit head
     - 10.27 ohm
   * - R0's end at N0, over its Metal3 link
     - 10.80 ohm

About 11.9 ohm of each switch figure is Magic's source and drain terminal
resistance. The sense lines carry no DC current, so none of it enters the
gain, and no sense contact shares a wire with the p current.

4.7 Driver drawn
----------------

The first-cut driver needed a tile of at least 17 x 101 um. XMU1 is now
four series sections of 0.3/25 um, XRD six PCell stripes of the same 88 um
effective length, and both cmim lie over the devices on a vdda Metal5
plane (XCD was later made smaller, 7.6), so the tile is 13.5 x 40.3 um (544 um2, signoff run of the driver's
configuration, commit fee3723). Its array writer places 3 rows of 8 tiles,
108 um wide with a 6 um channel between rows, and that array passes the
kit's KLayout DRC without density rules (run_drc.py, outside signoff). LVS
first failed on XRD (L 89.34 um in the schematic against 90.26 um drawn),
because the schematic still described four stripes; it now carries the
drawn b and l. At the sf crossing (-40 C, 3.6 V, vddl 1.08 V) XML1 sinks
246 uA against 31.9 uA for the fully on XML3, a factor of 7.6 (a DC run by
hand on the schematic).

4.8 Driver output followed the vdda ramp when drawn
---------------------------------------------------

On the extraction, the start-up bench at slow with vddl at 0 or late read
four closed switches. Between 0.5 and 0.7 V of vdda nothing drives g, and
its wiring to xb, rc and vdda, which follow the ramp, held g at 0.52 to
0.62 of vdda. Moving the g track lowered that only to 0.52. Fix: XCG, a
small NMOS gate capacitor of about 8 fF from g to vss, holds g low in that
window. Every start-up row is then met on the extraction at the three
corners (signoff sim startup with the driver's key set, commit fee3723).
XCG and the three extra sections of XMU1 make the driver 27 devices
against 23, all of them simulated in each of the 51 drivers.

4.9 Switch bench stopped at its clock input
-------------------------------------------

After the driver was drawn, the switch bench stopped with 'timestep too
small' at clk_in at fast and at the sf crossing. 20 or 50 fF on clk_in,
reltol 5e-5, a 10 or 50 ns step ceiling and first-order gear each moved the
stop to another corner or into the kit cells. Clock edges of ten 0.2 ns
segments, as in the first gain transient (1.1), ran all eight cases
(schematic and extraction, four corners). In the first whole run with the
drawn driver the bench still stopped at typical, 0.6 ns into the reset
release (at clk_in), and with a 20 ns release it stopped at slow (at rstb).
The reset is now released in ten segments as well, and the bench runs at
the three corners and the sf crossing on the extraction.

5 Runs the review asks for
==========================

5.1 Device count and run time
-----------------------------

The netlists hold 2307 kit devices in vitora, 1104 of them in the
sequencer's standard cells (scripts/count_devices.py). A 20 us slice of the
whole IP, power-up and the first clock edge, took 110 s of CPU at typical,
136 s at slow and 79 s at fast (gain.py --slice 20e-6). A whole rotating
transient of 602 us took 1669 s at typical, 1814 s at slow and 1587 s at
fast, about 320 time points per clock period, most of them at the state
change. The gain benches were kept as they are, with the six runs side by
side in one wave.

5.2 Op-amp gain in place
------------------------

The held-state gain error of vitora_core is -7/A when the ring units are
equal, so it gives a lower bound on the op-amps' gain in place with the ring
and the 2 pF loads. At fast the mean held gain error was -0.00319 % (gain
bench, fast, both polarities), which gives A of at least 2.2e5, or 106.8 dB,
against the 94 dB target. Switch leakage at 150 C is counted in the same
figure, so the true gain is higher.

5.3 Simulator tolerance
-----------------------

The typical gain bench at polarity 0 was run once outside CI at reltol 1e-5
(signoff sim, [spice] options reltol=1e-5) and compared with the same bench
at reltol 1e-4, both before the bridge had its cable capacitance. The
rotating gain error moved from 0.00379 % to 0.00449 %, and the mean held
gain against rotating from -0.00575 % to -0.00624 %. The 0.0007 % between
the tolerances is within the 0.005 % that the gain budget gives the
simulator. The reltol 1e-5 run took 3567 s of CPU for the rotating
transient, against 1669 s.

5.4 CPU of the whole run
------------------------

The plan's run-time section asks for at most 180 CPU-minutes for the whole
of make test and at most 15 for any one bench run. Neither is met. The whole
.ci/run of commit f6111d3 took 318 CPU-minutes and 48 minutes of wall time
on eight cores, and one gain run took 22 to 27 CPU-minutes (README, Run
time). The run of e51038d took 353, and that of ec49e4a, before the model,
the flow and the sequencer bench, 333. The savings below were taken in
order, each measured.

.. list-table::
   :header-rows: 1

   * - Step
     - Measured effect
   * - KLU and the co-simulated sequencer in the gain transient
     - The same 160 us slice at typical took 625 s before and 251 s after,
       run side by side (0.40)
   * - The clock with plain 2 ns edges, since the gate netlist no longer
       runs in the gain transient
     - 251 s to 218 s on that slice (0.35 of the first cut in all)
   * - A shorter held transient, state 0 closed from time zero
     - 102 us instead of 141 us, about 190 s of CPU for each held run
   * - Linearity as one transient
     - 230 to 250 s for each corner, where the operating points did not
       finish in 30 minutes
   * - The loop bench from 100 kHz, every mode from two sweeps by
       superposition
     - 555 s to 306 s at slow, the same figures
   * - trtol raised to 15 and to 30
     - The slice stopped with 'timestep too small' at the bridge
   * - chgtol raised to 1e-13
     - 22 % less CPU on the slice, but two held runs stopped with
       'timestep too small' at 0.15 and 2.4 us
   * - 20 ns edges on the held state lines, and bypass
     - No saving (195 s and 183 s against 185 s)
   * - The held transient with the excitation reversed once per state
       (8 reversals instead of 16)
     - 2,820 time points and 248 s against about 3,560 points and 280 s
   * - method=trap on that held transient
     - Stopped with 'timestep too small' at 2.4 us, at the bias-enable
       driver's output
   * - chgtol raised to 1e-13 on that held transient
     - Stopped with 'timestep too small' at 2.4 us, at the same node
   * - reltol 2e-4 on that held transient
     - 200 s against 248 s, the held gains 3e-6 lower and the time
       constant 248 ns against 255 ns; not taken, since the plan sets
       1e-4 for the simulator's share of the gain budget
   * - The gain transient's logic pins driven through 50 ohm instead of
       kit buffers, since they reach only the co-simulated sequencer and
       the bias-enable driver
     - On 0 to 75 us of the typical rotating transient of e51038d, 6,603
       Newton iterations against 7,899 (0.84). A period with a state change
       took 281 time points instead of 334, and a clock edge alone 20
       instead of 44 to 46. In a CI run of bce0164, stopped once this was
       seen, the rotating transients took 938 to 1,070 s at typical and
       fast, but at slow both
       stopped with 'timestep too small' on a rising clock edge (at 289 and
       211 us, trouble reported at xbridge.top), and the polarity 1 repeat
       at reltol 5e-5 stopped again at 3.3 us. Not taken: the kit buffers
       are back on the pins
   * - itl4 raised to 30, and gear of order 3, on that slice
     - The same 7,899 iterations. No time point reaches the iteration
       limit, and the 26 % of points that are rejected fail on truncation
       error
   * - The sequencer's output bridges with 0.2 ns and 3 ns edges instead
       of 1 ns
     - 6,581 and 6,711 iterations against 6,603, no saving
   * - The held transient powered up with vddl first, with vdda first, or
       with 0.2 us ramps
     - On its first 20 us, 1,294, 1,453 and 1,273 time points against
       1,280, no saving
   * - KLU in the seq_gates, loop, startup, switch and opamp benches
     - seq_gates at slow 381 s against 934 s with the same 7,183 time
       points, and at typical 370 s against 390 s. The loop bench at slow
       228 s against 287 s with the same printed figures. Startup, switch
       and opamp printed the same figures at slow
   * - Estimated wire loads on the bias-enable and polarity gate nets,
       which had none
     - Held sample 13 of e51038d, whose first attempt stopped at 1.70 us
       on xdut.bias_enb, ran through its first 5 us. In the run of f6111d3
       one of the 20 held samples and the held states of one gain run were
       still repeated once

The cost is set by the number of time points at each state change, about
230 to 300 while twelve switch drivers flip, at 70 to 85 ms of CPU for each
point with about 1,500 PSP devices. A rotating transient has 38 state
changes, so it takes 1,180 to 1,340 s at every corner with the extracted
ring (run of f6111d3), against the plan's 620 s, which was scaled from
slices of the schematic. Each gain run adds 150 to 260 s for its held
states. Between the runs of e51038d and f6111d3 KLU took the seq_gates
bench from 29 to 16 CPU-minutes and the loop bench from 14 to 11, and the
whole run went from 353 to 318.

The budget is out of reach for this design. The specification asks for the
gain over two rotations at both polarities at every corner and for 20
mismatch samples, so the six gain runs and the 20 held runs alone take
6 x 1,460 s and 20 x 265 s of CPU, about 234 minutes, before any other
bench. The device count is set by the specification's 48 repeated driver
cells and the plan's 50 kit buffers, and the points at each state change
by the drivers' break-before-make edges at the reltol of 1e-4 that the plan
gives the simulator's share of the gain budget. The run-time budget
therefore stays printed as unmet in the pending list (cpu_budget), with the
figures of the run of f6111d3. CI still finishes on this machine's eight
cores within its 120 minutes, but would not on two cores.

5.5 Corner crossings
--------------------

make crossings ran the short benches (opamp, switch, startup, polmux) and
the loop and held benches once outside CI at the nine crossings of the plan,
on the schematic (commit c50f2e2, 63 minutes of wall time and 121 minutes of
CPU, two runs at a time). Where the plan gives no temperature, the sf and fs
crossings at 3.6 V with 1.08 V run at -40 C, where the level shifter is
hardest, and those at 3.0 V with 1.32 V at 150 C, where headroom is least
and leakage highest. Every row that the crossings could judge was met.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
     - held
     - loop
     - startup
     - opamp
     - switch
     - polmux
   * - ss_hot
     - ss, 150 C, 3.0 V, vddl 1.08 V, passives wcs
     - mean_err_pct -0.00233
     - pm_deg 71.26
     - settle_err_pct 0.002241, unpowered_closed 0
     - dc_gain_db 105.3, ugf_mhz 3.317, pm_follower_deg 88.96
     - dead_min_ns 26.23, dead_max_ns 26.23
     - ron_kohm 1.335
   * - ff_cold
     - ff, -40 C, 3.6 V, vddl 1.32 V, passives bcs
     - mean_err_pct -0.00176 (first-cut deck stopped at 12.01 us)
     - pm_deg 67.36
     - settle_err_pct 0.002539, unpowered_closed 0
     - dc_gain_db 109.7, ugf_mhz 7.01, pm_follower_deg 88.88
     - dead_min_ns 16.28, dead_max_ns 16.28
     - ron_kohm 0.3651
   * - ff_hot_3v0
     - ff, 150 C, 3.0 V, vddl 1.32 V, passives bcs
     - mean_err_pct -0.0035
     - pm_deg 64.2
     - settle_err_pct 0.002468, unpowered_closed 0
     - dc_gain_db 99.78, ugf_mhz 3.879, pm_follower_deg 82.44
     - dead_min_ns 18.74, dead_max_ns 18.75
     - ron_kohm 0.938
   * - sf_3v6
     - sf, -40 C, 3.6 V, vddl 1.08 V, passives typ
     - mean_err_pct -0.00156
     - pm_deg 71.41
     - settle_err_pct 0.002169, unpowered_closed 0
     - dc_gain_db 112.3, ugf_mhz 6.84, pm_follower_deg 93.44
     - dead_min_ns 19.32, dead_max_ns 19.33
     - ron_kohm 0.4209
   * - fs_3v6
     - fs, -40 C, 3.6 V, vddl 1.08 V, passives typ
     - mean_err_pct -0.00195 at reltol 5e-5 (first-cut deck stopped at
       12.02 us)
     - pm_deg 72.21
     - settle_err_pct 0.002098, unpowered_closed 0
     - dc_gain_db 111.8, ugf_mhz 6.568, pm_follower_deg 93.84
     - dead_min_ns 19.98, dead_max_ns 19.98
     - ron_kohm 0.3996
   * - sf_3v0
     - sf, 150 C, 3.0 V, vddl 1.32 V, passives typ
     - mean_err_pct -0.00259
     - pm_deg 67.66
     - settle_err_pct 0.002229, unpowered_closed 0
     - dc_gain_db 102.7, ugf_mhz 3.62, pm_follower_deg 85.67
     - dead_min_ns 21.77, dead_max_ns 21.78
     - ron_kohm 1.128
   * - fs_3v0
     - fs, 150 C, 3.0 V, vddl 1.32 V, passives typ
     - mean_err_pct -0.00231
     - pm_deg 68.57
     - settle_err_pct 0.002449, unpowered_closed 0
     - dc_gain_db 103.9, ugf_mhz 3.526, pm_follower_deg 86.08
     - dead_min_ns 22.51, dead_max_ns 22.52
     - ron_kohm 1.091
   * - ss_bcs
     - ss, -40 C, 3.0 V, vddl 1.08 V, passives bcs
     - mean_err_pct -0.00199
     - pm_deg 65.75
     - settle_err_pct 0.002553, unpowered_closed 0
     - dc_gain_db 109.2, ugf_mhz 6.501, pm_follower_deg 87.61
     - dead_min_ns 17.41, dead_max_ns 17.43
     - ron_kohm 0.7838
   * - ff_wcs
     - ff, 150 C, 3.6 V, vddl 1.32 V, passives wcs
     - mean_err_pct -0.00258
     - pm_deg 74.24
     - settle_err_pct 0.001746, unpowered_closed 0
     - dc_gain_db 100.2, ugf_mhz 3.522, pm_follower_deg 91.07
     - dead_min_ns 23.89, dead_max_ns 23.89
     - ron_kohm 0.6929

The two held runs that first stopped used the held deck of the first cut,
which opened every switch for its first 12 us and closed state 0 at 12 us
onto railed outputs (finding RV2), and they stopped there with the first-cut
driver too. Both were run again by hand with the held deck of this cut
(benches/crossing.py, commit eb4f324). ff at -40 C ran through. fs at -40 C
and 3.6 V stopped with 'timestep too small' at the state change at 66 us,
on bias_enb, and ran through at reltol 5e-5, which is the repeat that the
held bench itself makes (1.11). The other cells come from the first make
crossings run.

6 Model and sequencer
=====================

6.1 Error area hidden by the reversals
--------------------------------------

The held transient first reversed the excitation at every half state, so
each state change coincided with a reversal and the signal-proportional
error area of a change could not be told from the settling of the input
step. The excitation now reverses only in the middle of each state, so
state k holds +40 then -40 mV for even k and the reverse for odd k, and the
changes happen at a steady input, four at -40 mV and three at +40 mV. The
area is the slope of each change's area against its input, after the
linear settling from the previous held value (time constant times the
step) is taken off. The time constant is read from the tail of each
reversal, where the output step is about 560 mV. At typical (signoff sim
model, commit e500f50) the time constant was 255 ns and the area -0.30 ns
times the output, or -0.0019 % of gain, close to the -0.29 ns read by hand
from the periods of the rotating transient of the CI run of ec49e4a.

6.2 Model average carried across a reset
----------------------------------------

The sequencer bench found that the model's two-rotation average was not
cleared by en, and that a reset from state 7 counted as a rotation
boundary, so the first average after a second enable took in time from
before the reset (-0.037 V where -0.07 V was expected, 16 misses). en low
now restarts the count, and a boundary counts only while en is high. The
gain bench enables once and was not affected.

6.3 Circuit fault on the model bench
------------------------------------

The first candidate for the circuit fault was the closing-delay resistor
of vitora_swdrv drawn at a tenth of its length (RC 1.7 ns). The model bench
at typical then read an error area of +0.56 ns against -0.30 ns, still
inside the 1.6 ns budget, so that slip is not caught by a model row. The
fault is instead a Miller capacitor drawn at three times its area
(miller_triple), which took the time constant from 255 ns to 809 ns against
the 430 ns target of the op-amp (signoff sim model at typical on a patched
copy of commit 41a6aef).

6.4 Sequencer bench read the model between its events
------------------------------------------------------

The model's output is advanced only at its own events (a clock edge, a
state change, an input change), so a bench that samples it in the same time
step as a clock edge races that update and reads the old value. The
sequencer bench reads the model's output 1 ns after the edge.

6.5 Reset bound into the strobe domain
--------------------------------------

en resets the strobe toggle, which the strobe itself clocks. A
set_max_delay from an input port counts the port's input delay, so a
1000 ns bound on en to the toggle's reset failed by 2125.67 ns against the
3125 ns input budget (RSZ-0062). The bound is the input budget plus
1000 ns.

6.6 Core too small for the stock power grid
-------------------------------------------

At a core utilisation of 55 % (core 55.7 by 52.9 um) the stock flow stopped
in 2_4_floorplan_pdn with "PDN-0185 Insufficient width (52.92 um) to add
straps on layer TopMetal2", since its straps need a core about 54 um wide.
The utilisation is 48 % (core 59.5 by 56.7 um, die 95.2 um square), so the
die size is set by the stock grid and not by the 126 cells.

6.7 Slack rounded in the text report
------------------------------------

The flow's 6_finish.rpt gives slack to 10 ps, so a 4 ps miss prints as
-0.00 and would read as met. The flow bench reads the flow's metrics files
(6_report.json and 5_2_route.json), which keep six digits. On commit
1acacdc the flow gave 998.686 ns of setup slack (en to the strobe toggle's
reset at slow, against its 4125 ns bound), 0.0963 ns of hold slack (the
strobe toggle to itself at fast) and no routing violation, in 115 s of
CPU. The KLayout minimal rule deck of the flow, run once by hand, reports
only 15 global density and fill-coverage errors, since the block is left
without metal fill.

6.8 Three times the dead time
-----------------------------

A copy with the closing-delay resistor of vitora_swdrv at three times its
length checks that the model follows a larger error area. The gain bench
was run at typical, polarity 0, on that copy of commit 1d947b6 and beside
it on commit e500f50 unchanged (signoff sim gain). The table gives the
printed figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Design
     - Three times the dead time
   * - gain_err_pct
     - -0.00357
     - -0.01876
   * - held_vs_rot_pct
     - 0.00139
     - 0.01661
   * - model_err_pct
     - -0.00055
     - -0.00025

The rotating gain fell by 0.0152 % while the held states did not move, and
the model's gain fell with it to within 0.0003 %. The error area of the
state changes is thus what the model reads from its block run, and a
settling-only model would have missed the shift by 0.015 %, near the
0.02 % limit of model_agreement.

6.9 Flicker noise of the op-amps
--------------------------------

The .noise estimate on a held state at typical (make noise, commit 5af94bf)
gave 27.8 uV rms input-referred over 0.1 Hz to 1 kHz, 27.4 uV of it from the
op-amps. The input pairs (40/1 um) give 22.5 uV, the fold sinks 12.2 uV and
the mirrors 9.8 uV. One 40/1 um sg13_hv_pmos at 79 uA alone showed
6.0 uV/rtHz at 1 Hz gate-referred in the kit's models, so this is the
models' flicker level and not a wiring fault. The ring's rotation does not
chop the op-amps. The specification sets no noise limit, and the figure is
given in the datasheet as an estimate.

6.10 Error area of the schematic ring
-------------------------------------

With the schematic ring the error area of a state change is +0.35 ns times
the output at typical (make temperature, 27 C), and with the extracted ring
-0.30 ns (signoff sim model at typical). The ring's parasitic capacitance
thus reverses the sign of the kick, and both are well inside the 1.6 ns
budget. The records outside CI run on the schematic ring.

6.11 Settling left in the linearity transient
---------------------------------------------

The cubic fit of each state's 11 linearity levels leaves +1.0 to +1.7 uV at
-50 mV and -1.7 to -3.0 uV at -40 mV in every state at typical, the two
levels that follow the state change and the return from +50 mV. Settling
there is likely not complete within the 5 us step, and this is the likely
reason why the model's nonlinearity (0.00060 %) reads above that of the
transistor levels (0.00046 %). Both are about a hundredth of the 0.05 %
limit.

7 Drawn op-amp and driver, and the repairs before them
=======================================================

7.1 Offset read without mismatch
--------------------------------

The input_offset row reads a few uV, because the corner runs that give it
have no mismatch. The held bench's own mismatch samples show offsets of
millivolts. The held bench now prints the input-referred offset over the
rotation (the mean of the eight states' offsets, each the intercept of the
state's line over its gain) and the output offset of the worst state, and
six reported rows give the largest sample, the mean and the sigma of each
over the 20 samples. Two samples at typical (signoff sim held --samples 2,
commit d497326, ring extracted with capacitance only) read -3142 and
+1086 uV at the input and -22.1 and +7.6 mV at the output.

7.2 Sense tap on the force path
-------------------------------

In each group of the drawn ring the sn switch took the outer column on the
right and f2 the column inside it, so the f2 fan line met the star pad above
the sn line, and the f2 current crossed the sn entry on its way to the unit
heads. On the left, f1 has the outer column and sp sits off its path. The
ring extracted with resistance (scripts/rc_record.py, commit d497326) gave
every sense contact of node 0 a shared resistance of 5.3075 ohm with the f2
path except sn, at 5.3073 ohm against 5.3389 ohm for the others, so sn
sat 0.03 ohm along the f2 path. Fix: f2 takes the outer column and sn the
inner one, as on the left. The sense contacts of each node now share the
same resistance with both force paths within 0.0006 ohm (5.177 to 5.308
ohm, the pad and the unit-head wires that every state shares), and their
resistance to the unit heads is 26.8 to 28.0 ohm, of which about 12 ohm
is Magic's terminal resistance of the switch.

The ring extracted with resistance after the fix (make rc, commit f9b9c56)
reads a ring_ratio of -0.00178 % at typical, -0.00163 % at slow and
+0.00234 % at fast, state 5 being the odd one at typical and slow, as in
4.6. The slow gain run on it, with the op-amp extracted with capacitance
only and the other cells as schematics, read a gain error of -0.01132 and
-0.01145 % at polarity 0 and 1, held_vs_rotating 0.00747 and 0.00752 %,
and model agreement -0.00147 and -0.00159 %.

7.3 Acquisition time read from the solver's steps
--------------------------------------------------

The first acquisition bench let the solver choose its steps, up to 1 us,
and read 3.20 us at typical. The tail of the settling was numerical. With a
maximum step of 200, 100, 50 and 20 ns the same deck read 1.147, 1.463,
1.526 and 1.542 us, and 50 ns at reltol 1e-5 read 1.527 us, so the error
falls with the square of the step. Breakpoints at the clock edges made the
solver restart with tiny steps and cost more. The bench now runs with a
25 ns maximum step, a tenth of the loop's time constant, which reads about
0.005 us short and costs about 1.2 CPU-minutes a corner more.

Each side draws about 0.55 pC at +40 mV, well under the 1.4 to 2.9 pC of
the review's estimate, and the charge sharing ends within about 30 ns. The
output then overshoots by 7.2 to 7.5 mV and decays with the loop's time
constant, so the sample settles in about six time constants. The three
acquisitions of each run agree within 0.0002 us.

7.4 Op-amp layout
-----------------

The kit's latch-up rules (LU.a and LU.b) want n-taps and p-taps within
20 um of every device, which the double guard ring alone does not give for
the inner rows of a 120 um cell, so each row also has its own taps. Magic
extracts every finger as a device of its own, so the drawn op-amp has 84
devices against 27 device lines in its schematic, and the gain bench's
netlist grows by 114 devices (1,356 to 1,470 in vitora_core, counted by
scripts/count_devices.py from the slice's cell netlist). The dummies of the
input quad are poly over no diffusion and extract as nothing.

The op-amp's own configuration judges its DC gain fed from vitora_bias,
which is not drawn yet. Listed there as a cell without a layout, the bias
made signoff fail the row as met on the schematic only, so the row's deck
includes the bias schematic itself as part of the testbench, and signoff
notes it among the decks' devices that are in no layout.

7.5 Miller faults on the drawn op-amp
-------------------------------------

With the op-amp's layout key set, every amplifier bench simulates its
extraction, so faults that change only the schematic's XCC would change
nothing that is simulated. The Miller capacitor is now drawn from a fixed
bottom right corner with both plate taps measured from it, and each fault
changes the schematic line and the drawn side together, so the patched copy
still matches in LVS and its layouts are built again (build = "make -B
gds"). miller_third draws 27.7 um (1.16 pF), and miller_triple 83 um
(10.3 pF), which then grew past the cell's top edge over nothing else and
broke only the kit's largest-MIM rule in its copy (since Section 8.9 a
plate larger than 48 um keeps its top edge instead and grows down). In
copies with the key set, at
slow (signoff sim, commit 5ddafd5), miller_third took the loop bench's
margin to 21.7 degrees (unpatched 69.2) and miller_triple took model_tau to
945 ns (unpatched 303 ns), with the op-amp and the ring extracted with
capacitance only.

7.6 Error area over its bound with the drawn driver
---------------------------------------------------

The first whole run with the drawn op-amp and driver (CI run of commit
766c459) missed the model bench's error-area row at every corner: -1.69,
-1.74 and -1.71 ns at typical, slow and fast against 1.6 ns. The op-amp's
repair had taken the area from -0.32 to about -1.0 ns (7.3 and 2.7), its
extraction to about -1.38 ns, and the drawn driver, with its longer dead
time on the extraction, to -1.7 ns. Three runs of the model bench at
typical on the schematic driver (signoff sim, commit ac9b789 less its fix)
showed where it comes from: -1.46 ns as drawn, -0.66 ns with the delay
capacitor at 0.6 of its size, and -1.41 ns without XCG. The area follows
the dead time, in which both op-amps run open loop, at about 0.1 ns for
each ns. Fix: XCD at 0.7 of its size (8.19 x 21.88 um, 0.27 pF), drawn
with the same right edge and tap. On the extraction the dead time is now
17.1, 19.6 and 15.6 ns at typical, slow and fast, 15.8 ns at the sf
crossing, and the error area -1.09, -1.08 and -1.18 ns (signoff sim,
commit ac9b789). The start-up rows and the driver's own configuration
still pass.

8 Drawn bias, multiplexer and core
==================================

8.1 Bias layout
---------------

The first drawn bias shorted vdda to vss in LVS, because the row of vias
that joins the vss rail to the p-tap ring started on the corner of the
n-tap ring. The vias now span the p-tap ring only. The same draft failed
DRC on the minimum Metal1 and Metal2 area of lone via pads and on a Metal3
strap drawn from a resistor head above its track, so the pads are 0.42 um
and the straps span both ends. XMS3's 50 um gate does not fit a 60 um cell,
so it is two 25 um halves in series. The schematic now splits its devices
as drawn (XMN2 as four units, XMP1 and XMP2 in halves, XR1 in two 28 um
halves), which moved the bias current from 10.02 to 9.95 uA at typical and
from 15.83 to 15.59 uA at fast (bias bench, schematic).

8.2 Start-up branch behind the extraction
-----------------------------------------

The start-up bench read the bias through device probes, which the
extraction renames. Its currents now come from ammeters on ib1 and ib2 and
its checks from ports. The start-up branch's own current cannot be read
that way: the bias's supply current less its two outputs differs from the
branch current by 6.7 to 7.8 % of the bias through the output mirror's
drain voltage alone (schematic operating points at the three corners),
against a 1 % limit. The startup_branch row therefore runs its own deck
on the bias schematic, with the op-amps and drivers extracted, and its
source line says so. The ammeters also carry each output node's charging
current during the ramp (10 to 20 nA), so startup_unpowered_bias is now an
upper bound, 0.06 to 0.24 % against 1 %.

8.3 Multiplexer layout
----------------------

The multiplexer is eight single-finger switches, one column a path, inside
a p-tap and an n-tap ring (25.6 x 35.6 um). DRC first failed on NW.e1,
because a well tap under thick oxide needs 0.62 um of well around it, and
on M1.b at the corners of the PCell tap strips, so the tap was moved in and
each ring got one Metal1 frame. The first extraction coupled a1 to inp with
2.56 fF and to inn with 1.59 fF, because the track order put each output
beside one input. Two vss shield tracks between the inputs and the outputs
bring this to 1.60 and 1.58 fF for a1 and 1.38 and 1.53 fF for a2 (signoff
run of the multiplexer's configuration, capacitance only). The wire-load
estimates CWA1 and CWA2 have left the schematic.

8.4 Core assembly
-----------------

layout/vitora_core.py places the ring in the middle with a 3 x 8 driver
array above and below it (the upper one mirrored), the two op-amps rotated
the same way to the right of the ring with their pins facing one bus
column, and the bias, the multiplexer and their three drivers above op1.
The script asserts that both op-amps' routes to the bus joiners are equal
(77.15 um for f1 and f2, 76.55 um for s1 and s2). DRC first found nine
Metal4 spaces of 0.19 um between gate tracks and the tiles' Metal4 pads,
because the keep-out beside each pad had been sized for a 0.2 um track
where 0.24 um was drawn, and one Via3 space where the outp tap on the sp
joiner sat 0.3 um from the ring's own via. The keep-outs are 0.05 um wider
and the sp and sn taps were exchanged. The core's wire-load estimates
(Cw_*) were ideal capacitors, which LVS refuses, so they left its schematic
with the drawing.

8.5 Run time of the extracted core
----------------------------------

On the 160 us slice of the gain transient at slow the extracted core took
440 s against 355 s for the leaf extractions without any wiring between
them (1.24, runs side by side, commit ed18dbf), with 3,888 time points
against 3,298. A whole gain run at slow took 372 s for its held states and
1,985 s for its rotating transient (signoff sim, commit ed18dbf), 39.3
CPU-minutes against the 35 that the plan allows one bench run. The gain
figures themselves stay well inside their rows (gain_err_pct -0.01304 %
at slow). The attempts to bring the time back are below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Measured effect
   * - The extraction's capacitors counted by the blocks they join
     - 9,349 capacitors against 6,657 in the leaves. Gate tracks ran over
       the driver tiles (1,053 couplings, 62 fF) and across the ring's
       buses, each of which coupled to all 96 gate nets (6 to 8 fF)
   * - Gate tracks in streets between tile columns, alternating Metal4
       and Metal5, a vss band over each switch row's buses, vddl shields
       over the input lines (three stages)
     - 8,098 capacitors, bus-to-gate coupling 40.6 to 17.0 fF, f1 to s1
       9.1 to 3.6 fF. Slice 451 s against 440 s for the first layout in
       runs at the same time, and the area 119,170 um2 against 109,528.
       Not taken
   * - Every coupling between nets of different blocks turned into two
       grounded capacitors, in a copy of the extraction
     - 438 s on the rerouted core and 439 s on the first, 3 to 7 % less,
       so coupling is not the cost
   * - Every capacitor on the 48 c_* lines left out of a copy of the
       extraction (1,281 capacitors, 22 to 45 fF a line)
     - 445 s and 3,611 points
   * - Every capacitor on the 96 gate nets left out of a copy of the
       extraction (3,878 capacitors, 24 to 36 fF a net)
     - 472 s and 4,046 points

No single group of the core's wiring carries the cost. Without any of it
the leaves take 0.108 s a point, and with any of these copies 0.113 to
0.123 s, while the points of a 160 us slice range from 3,611 to 4,046
against 3,298 with small changes of the wiring. The drawn core therefore
costs about a quarter more CPU in every bench that simulates it, and the
budget of the plan for one bench run and for the whole run is not met
(pending list, cpu_budget).

8.6 Error area over its bound with the core drawn
-------------------------------------------------

The first whole run with the extracted core (CI run of commit d02732f)
missed the model bench's error-area row at every corner: -1.62 to -1.70 ns
against 1.6 ns, where the leaves had given -1.08 to -1.18 ns. Each driver
now also charges its gate pair's track (24 to 36 fF against under 1 fF in
the ring alone), so the ring's switches change later and both op-amps run
open loop for longer. As in 7.6, the delay capacitor sets the dead time.
Two copies were run at every corner (signoff sim, commit d02732f with the
change): XCD at 0.55 of its first size (8.19 x 17.19 um, 0.21 pF) gave a
dead time of 14.7, 16.7 and 13.6 ns and an error area of -1.24, -1.22 and
-1.37 ns at typical, slow and fast, and at 0.5 of its size -1.11, -1.08
and -1.25 ns, but the switch bench at slow then stopped with 'timestep
too small' in the bench's kit flip-flop. XCD is drawn at 0.55, from the
same top edge and tap.

8.7 Kit PCells built at once
----------------------------

In the same run the fault miller_triple failed to build its copy's
layouts: the kit's PCell library could not find rfnmos_code.py. The
library writes each preprocessed module to the temporary folder under a
fixed name and deletes it after loading, and four fault copies were
building their layouts at once, so one build removed another's file.
Each layout build now has its own temporary folder under build/tmp.

8.8 Rotating transient stopped at typical
-----------------------------------------

On the extracted core the rotating transient at typical stopped with
'timestep too small' at 85.94 us, on the sixth rising clock edge, at both
polarities (CI run of commit d02732f); a 90 us slice at typical stopped at
the same point with trouble at xbridge.mid_p, the bench bridge's node
between its arms and its series resistor. The repeat at reltol 5e-5 ran
through, at 2,447 and 2,511 s of CPU for the whole rotating run against
1,629 to 2,062 s at the other corners. The leaves never stopped there. In
the run of 9f246a5 it stopped at the same time again, and the repeats took
the typical rotating runs to 2,314 and 2,343 s against 1,543 to 1,895 s.

The 90 us slice at typical (signoff sim, commit 3435402) stopped at
85.9402 us in every copy tried: with the bench bridge's kit resistors
replaced by plain resistors of the same values, with 1 pF more on the
bridge's middle nodes (then at 54.69 us, the fourth edge), and with
ngspice's own sparse solver instead of KLU (trouble reported at inp). A
run to 85.94015 us with every node saved showed the state: the sequencer's
output bridges were 0.38 ns into their 1 ns edges, so the inputs of the
twelve kit buffers whose lines change on that clock were half way (0.75
and 0.45 V), and no buffer output had moved yet. Fix: the co-simulated
sequencer's outputs reach their kit buffers with 2 ns edges, as the bench
clock has; the same deck then ran through to 88 us. The buffers still
shape every edge that reaches the core, and only the gain bench includes
the co-simulated sequencer. In the whole runs of e6360d0 and d4ac71d no
rotating transient was repeated; the typical ones took 1,847 to 1,911 s
instead of 2,314 to 2,343 s, but those at slow and fast took 4 to 10 %
more CPU a time point than with 1 ns edges, on about the same points
(Section 8.10).

8.9 Tripled Miller capacitor shorted to the drivers
---------------------------------------------------

In the whole run of commit 9f246a5 the fault miller_triple was no longer
caught: its copy read model_tau 96 to 155 ns against the 430 ns bound and
model_area 82,110 to 301,070 ns, and its model runs took 1,705 s of wall
time. In the core the op-amps are turned by 90 degrees, so the cell's top
edge faces the ring and the driver arrays. The 83 um plate, grown from the
bottom right corner, reached about 30 um past that edge, and in the copy's
core GDS (make -B gds with the patch, then the Metal5 shapes merged in
KLayout) the lower op-amp's plate merged with the Metal5 of the drivers at
x 99.9 to 126.3 um, and the upper one's reached over the ring. The patched
core was shorted, not slow. First fix (commit 439113c): the capacitor kept
its top right corner, 45 um above the pmos rows' lower edge, with the taps
at their old heights, so the larger plate grew down and to the left over
the op-amp's own rows, inside its guard rings. In the patched copy's core
the two plates then merged with nothing but the op-amps' own Metal5, and
the fault alone (signoff run of a copy of signoff/vitora.toml with only
this fault) read model_tau 728 to 946 ns at the three corners, 946 ns at
slow, in 325 s of wall time. But the whole run of e6360d0 then missed
miller_third: its 27.7 um plate, hung from the same top edge, lay above
both taps, which sit 7 and 14 um above the 48 um plate's lower edge, so
the copy's capacitor was tapped on neither plate and the loop bench found
no capacitance on the core's f1 in the copy's extraction. Fix: a plate of
up to 48 um keeps its lower edge, over both taps, and only a larger one
keeps the top edge and grows down. KLayout XOR, empty on every layer: the
drawn op-amp against the one before these changes, the miller_third copy
against its copy at 3435402 (which the run of 9f246a5 caught, 13.6 to
22.1 degrees), and the miller_triple copy against the one timed above.

8.10 Run time after the repairs
-------------------------------

The whole run of d4ac71d (README, Run time) passed every configuration in
70 minutes of wall time, within the plan's 75, with 480 CPU-minutes
against 450, and five of the six gain runs took 35.9 to 40.1 CPU-minutes
against 35 for one bench run. Against the run of 9f246a5 (494 and 83):

- the fault miller_triple took 15 CPU-minutes instead of 42, and the
  faults 831 s of wall time instead of 1,712 s (Section 8.9);
- no rotating transient was repeated, which saved about 470 s in each
  typical gain run, while those at slow and fast took 74 to 174 s more, 4
  to 10 % more CPU a time point on about the same points, which the 2 ns
  edges (Section 8.8) and the machine's spread below share; about 6
  CPU-minutes less in all;
- the benches whose decks did not change took more CPU: the held states
  0.4 to 3 % more a time point on the same points, and the loop, model and
  seq_gates benches 17, 14 and 9 % more. In the run of e6360d0 between
  them the held, loop, model and seq_gates benches took 7, 28, 11 and 0 %
  more than in 9f246a5. The overrun, 30 CPU-minutes or 7 %, lies within
  this spread between runs of the same decks on this machine, so one run
  does not show a saving of a few percent.

Where the CPU goes was read once with ngspice's statistics (rusage all
after the first 3 us of held sample 1 at typical, the power-up, commit
e6360d0): 771 accepted and 337 rejected time points, 4,351 Newton
iterations, and of 84.7 s, 66.2 s in loading the devices, 9.6 s in
factoring and 2.1 s in solving a matrix of 11,494 equations. The cost is
the evaluation of the core's 1,512 PSP devices, of which the 48 drivers
hold about 1,150 (24 each); the 9,051 wiring capacitors and the matrix
take little (as the copies of Section 8.5 showed). The same held transient spends 749 of its
3,165 time points in its first 3 us, while the supplies ramp and the
bias starts, and about 262 at each of its seven state changes.

The budget stays on the pending list (cpu_budget). The attempts on it are
those of Sections 5.4 and 8.5, and in this round the repeats removed
(8.8) and the fault mended (8.9). What is left is set by the
specification's 48 drivers and six gain runs and the plan's reltol, as in
Section 5.4.

9 Open
======

Every analog block and the core are drawn, and every row of every
configuration was met in the whole run of commit d4ac71d, with SIGNOFF
PASS for all seven configurations and the four planted faults caught (70
minutes of wall time, 480 CPU-minutes). The CPU of the whole run and of
one gain run is over the plan's budget for eight cores (Sections 8.5 and
8.10), and stays on the pending list.
