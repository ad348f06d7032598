.. ============================================================================
.. datasheet.rst   vitora amplifier datasheet
.. ============================================================================

==========================================================
vitora, dynamic-feedback instrumentation amplifier, SG13G2
==========================================================

1 Description
=============

vitora is an instrumentation amplifier IP for IHP SG13G2 with an absolute
differential gain of 7, held within 0.2 % from -40 to 150 C without trim. It
reads a strain-gauge Wheatstone bridge in pressure transmitters that are
never recalibrated, and drives the 2 pF sampling load of the converter on
each output.

Two identical op-amps force a ring of eight rppd unit resistors through
switches. In each state the ring is split into m = 3 units from the first
op-amp's output to its inverting input, q = 1 unit between the inverting
inputs, n = 3 units to the second output and p = 1 load unit, so the held
gain is 1 + (M + N)/Q. The ring rotates one position per clock, every unit
serves once as q, three times in m and three times in n, and the first-order
mismatch terms cancel in the average over a rotation (A High-Temperature
Electronic System for Pressure-Transducers, Section II). The inverting
inputs and the outputs are sensed on the ring through switches that carry no
DC current, so switch resistance stays out of the gain.

.. figure:: vitora_blocks.png

   Blocks of vitora. The 51 switch drivers serve the 48 ring switches, the
   two polarity paths and the bias enable.

The blocks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 60 12

   * - Block
     - Contents
     - Supply
   * - vitora_bias
     - constant-gm reference with start-up branch and power-down
     - vdda
   * - vitora_opamp
     - PMOS-input folded cascode with a Miller-compensated second stage,
       drawn and extracted
     - vdda
   * - vitora_ring
     - 8 rppd units, 2 dummies and 48 transmission gates, drawn and extracted
     - vdda
   * - vitora_swdrv
     - level shifter from vddl to vdda, break-before-make delay, gate
       outputs, drawn and extracted
     - vddl, vdda
   * - vitora_polmux
     - 4 transmission gates that pass the inputs straight or crossed
     - vdda
   * - vitora_seq
     - state counter, decode to the 48 controls, test-mode hold and step
     - vddl

2 Pins and supplies
===================

The pins are given below. Digital pins are 1.2 V CMOS levels referred to
vss.

.. list-table::
   :header-rows: 1
   :widths: 14 10 66

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - bridge sense wires, common mode near 1.25 V, between vss and vdda
   * - outp, outn
     - output
     - differential output, 2 pF converter load on each side
   * - clk
     - input
     - 64 kHz rotation clock, 2 ns edges
   * - en
     - input
     - high enables; low powers the bias down at once and resets the
       sequencer, without the clock
   * - pol
     - input
     - high crosses the inputs, so the output is inverted; a change takes
       effect at the next rotation boundary, 3 to 10 clocks later, or
       3 clocks later in test mode (Section 3)
   * - test
     - input
     - high holds the present state
   * - strobe
     - input
     - in test mode each rising edge steps the ring one position
   * - vdda
     - supply
     - 3.0 to 3.6 V
   * - vddl
     - supply
     - 1.2 V logic supply (1.08 to 1.32 V)
   * - vss
     - supply
     - common ground and substrate

2.1 Power-up
------------

The supplies may come up in either order. Without vddl every switch driver
holds its switch open and the bias-enable driver holds the bias off, so the
op-amp outputs are never shorted while vddl is missing or late. en must be
low while either supply rises and for one clock after both are valid,
because the sequencer's flip-flops power up in any state. The bridge must
not be excited before vdda is up, since a bridge above vdda feeds vdda
through the input switches.

2.2 Output and the converter
----------------------------

Each output drives the converter's 2 pF sampling capacitor through its
sampling switch. A sample that starts from the other polarity's level
settles within 0.01 % after the times below, from the closing edge of the
sampling switch, at +40 mV in one held state (acquisition bench, CI run of
commit d4ac71d, the core extracted flat with its blocks, capacitance
only). The converter must acquire for at least 1.9 us.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Acquisition time to 0.01 %
     - 1.64 us
     - 1.89 us
     - 1.45 us

The offset is not bounded, because the converter's calibration removes it,
but the converter's range must hold it. Over 20 mismatch samples at typical
(held bench, same run) the input-referred offset over the rotation has a
mean of 0.39 mV, a sigma of 1.99 mV and a largest value of 4.08 mV. The
output offset of the worst state, which a converter that samples single
states sees, has a mean of 2.7 mV, a sigma of 14.0 mV and a largest value
of 28.7 mV. With +-350 mV of signal at +-50 mV input, the converter needs
a differential range of at least +-400 mV.

2.3 Core macro
--------------

The analog core is one drawn macro, vitora_core, of 258.2 x 425.0 um
(109,528 um2, within the plan's 0.12 mm2), with its LEF abstract
(build/lef/vitora_core.lef, written by layout/vitora_core.py). Its pins are
given below, with the side of the outline where each is labelled and the
metal it is drawn on. The sequencer drives the 48 c_* lines, en, pols and
polx from the left.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 46

   * - Pin
     - Side
     - Metal
     - Place
   * - c_f1_0 ... c_sn_7 (48)
     - left
     - Metal2
     - y = 9.8 to 368.3 um, beside the driver each one feeds
   * - en, pols, polx
     - left
     - Metal2
     - y = 417.5, 417.0 and 416.5 um
   * - vss, vddl, vdda
     - left
     - Metal3
     - rail rings round the core, labelled at y = 212.5 um
   * - inp, inn
     - right
     - Metal5
     - y = 351.6 and 347.6 um
   * - outp, outn
     - right
     - Metal4
     - y = 158.3 and 157.3 um

3 Timing
========

en is asynchronous. While it is low the bias is off, the ring is held in
state 0 and the polarity register is cleared. After en rises the state
holds at 0 while the synchronisers fill, the polarity pin is loaded at the
third rising clk edge, and the ring steps on every edge from the fourth, so
the first rotation already has the pin's polarity. The latencies below are counted in rising
clk edges after the pin changes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Event
     - Latency
     - Note
   * - en rises, polarity loaded
     - 3 clocks
     - state 0 held until then
   * - en rises, first state step
     - 4 clocks
     - one step on every edge after
   * - pol changes while rotating
     - 3 to 10 clocks
     - applied at the next rotation boundary (state 7 to 0)
   * - pol changes in test mode
     - 3 clocks
     - applied as soon as it is synchronised
   * - test rises, state held
     - 2 clocks
     - the ring steps up to twice more while test is synchronised
   * - strobe rises in test mode, state step
     - 3 clocks
     - any width of at least 20 ns is counted once

Strobes must be at least three clocks apart, and the first one at least
three clocks after test rises. A strobe given while test is still low in
the clock period in which test rises is counted as a step.

4 Electrical characteristics
============================

The corners are typical (tt, 3.3 V, 27 C, vddl 1.2 V), slow (ss, 3.0 V,
-40 C, wcs passives, vddl 1.08 V) and fast (ff, 3.6 V, 150 C, bcs passives,
vddl 1.32 V). The table gives every row of the specification and every own
row of the project with its limit and its figure at each corner. Where a
row is measured at both polarities, both are given as polarity 0 / 1. The
Source column says whether the figure comes from the model, from
transistors with the drawn cells (ring, op-amps and switch drivers) as
extracted by Magic from their layouts with capacitance only, or from
schematics. Stretch rows gate nothing and are marked as such. A row that
was not measured in the run is shown empty with its status.

.. include:: characteristics.rst

The sign-off command prints the status and the figures. Its report calls
every figure of this configuration a schematic one. The Source column is
instead read from the netlist of each run, where signoff writes a line
above a cell that Magic extracted.

5 Tester procedure
==================

A tester measures the eight held-state gains in test mode, with the clock
running and the bridge or a precision source at the inputs.

1. Power up as in Section 2.1, with en low. Raise test, then raise en. The
   ring then holds state 0.
2. Apply +40 mV, wait at least 20 us, and read the differential output with
   an averaging time of a whole number of mains periods. Apply -40 mV and
   read again.
3. Raise strobe for at least 20 ns. Wait at least four clocks and 20 us,
   and repeat step 2 for the next state. Repeat until all eight states are
   read.
4. Compute for each state k its gain G_k = (V+ - V-)/(Vin+ - Vin-) and its
   output offset O_k = (V+ + V-)/2 - G_k (Vin+ + Vin-)/2.
5. Derive the mean held gain (the mean of the eight G_k), the per-state
   spread (the standard deviation of the eight G_k over their mean) and the
   input-referred offset (the mean of O_k over the mean gain).

The expected values are given below. The per-state spread comes from unit
mismatch and is the signature of a ring that rotates correctly. A device
whose states all read the same gain within 0.01 % is suspect of a stuck
state line.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Expected
     - Tolerance
   * - Mean held gain
     - 7.000
     - within 0.2 %, and within 0.03 % of the rotating average
   * - Any one held-state gain
     - 7.000
     - within 1.0 %, five times the sigma of one state over mismatch
       (row state_sigma, 0.20 %)
   * - Per-state spread
     - about 0.2 %
     - at most 0.6 %, three times that sigma
   * - Input-referred offset
     - 0.39 mV, sigma 1.99 mV over mismatch (Section 2.2)
     - within +-6.4 mV (the mean and three sigma), removed by the
       converter's calibration
   * - Output offset of any one held state
     - 2.7 mV, sigma 14.0 mV for the worst state (Section 2.2)
     - within +-45 mV

The rotating gain is read with test low, as the mean output over a whole
number of rotations (eight clocks each) at +40 and -40 mV.

6 Noise and supply current
==========================

The supply current from vdda is given in the characteristics table at
every corner (idd_by_corner). The specification limits it at 3.3 V and
27 C only (row supply_current).

The input-referred noise below is an estimate from ngspice .noise on
vitora_core held in one state at typical, with the bridge's source
impedance and the 2 pF loads (make noise, commit 5af94bf, schematic ring).
ngspice has no periodic noise analysis, so the noise of the rotating
amplifier is not simulated. The ring's rotation does not chop the op-amps,
so their flicker noise passes to the output. Only the converter's
reversed-signal calibration removes it, at the converter's own rate.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Figure
     - Estimate
   * - Integrated noise, 0.1 Hz to 1 kHz
     - 27.8 uV rms
   * - Density at 1 Hz
     - 10.2 uV/rtHz
   * - Density at 1 kHz
     - 225 nV/rtHz
   * - Share of the op-amps (input pairs 22.5 uV)
     - 27.4 uV rms
   * - Share of the bridge
     - 4.9 uV rms
   * - Share of the ring
     - 0.6 uV rms

State 1 and an input of +40 mV gave the same figures within 0.001 uV.

The converter's four-signal calibration reverses the bridge excitation for
its inverted phases, so the amplifier's noise keeps its sign while the
signal changes its sign. Noise slower than the frame cancels in the
difference of the signal phase and the inverted signal phase. The residual
below is computed from the density above for a frame of four equal phases
(make calibration, commit 0b65d0c). The flicker part of the residual does
not fall with a faster frame, so a lower figure needs a first stage with
less flicker noise.

.. list-table::
   :header-rows: 1
   :widths: 30 25 30

   * - Frame rate
     - Phase
     - Residual after calibration
   * - 1 frame/s
     - 250 ms
     - 10.9 uV rms
   * - 10 frames/s
     - 25 ms
     - 9.5 uV rms
   * - 100 frames/s
     - 2.5 ms
     - 8.3 uV rms

7 Plots
=======

The plots below are drawn by scripts/plots.py from the run that the
characteristics table names and from the records of Section 8.

.. figure:: vitora_held_gains.png

   The eight held-state gains at each corner without mismatch, and over
   the 20 mismatch samples at typical.

.. figure:: vitora_loop_gain.png

   Loop gain of the worst loop over every state, level and corner.

.. figure:: vitora_gain_temperature.png

   Average gain of the model against temperature.

.. figure:: vitora_nonlinearity.png

   Nonlinearity of the averaged transfer, from the model in 1 mV steps.

.. figure:: vitora_ring_layout.png

   The drawn ring: ten rppd units in one row with the outer two as
   dummies, and the 48 switches beside their nodes.

.. figure:: vitora_opamp_layout.png

   The drawn op-amp (127 x 115 um): the input quad and the matched pairs
   in rows, the Miller capacitor over the PMOS rows beside the output
   device, and the double guard ring.

.. figure:: vitora_swdrv_layout.png

   One switch-driver tile (13.5 x 40.3 um) with its rails on the top and
   bottom edges and both capacitors over the devices.

.. figure:: vitora_bias_layout.png

   The drawn bias (58.1 x 51.6 um): the sink units about XMN1, the PMOS
   mirror in ABBA halves and the resistor halves between dummies, inside a
   double guard ring.

.. figure:: vitora_polmux_layout.png

   The drawn polarity multiplexer (25.6 x 35.6 um): eight switches, one
   column a path, with vss shields between the input and output tracks.

.. figure:: vitora_core_layout.png

   The assembled core (258.2 x 425.0 um): the ring in the middle between
   its two driver arrays, the op-amps to its right in the same
   orientation, and the bias, the multiplexer and their drivers above.

8 Records
=========

Records too long for CI were made once with the model. Each takes its
parameters from block runs of vitora_core at the same condition, on the
schematic ring at polarity 0, and its table is kept in doc/records with the
script and commit that wrote it.

The average gain from -40 to 150 C in steps of 20 C (and at 27 C) was
taken at typical process and 3.3 V, with a held-state transient at each
temperature (make temperature, commit c2b87c3). The worst error of the
model's average gain was +0.00138 % at -40 C, and it moved by 0.00228 %
over the whole range, against the specification's 0.2 %.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 15 15

   * - Temperature
     - Mean held gain
     - Model average gain
     - Time constant
     - Error area
   * - -40 C
     - 6.9998748
     - 7.0000965
     - 232 ns
     - 0.495 ns
   * - 27 C
     - 6.9998502
     - 7.0000066
     - 255 ns
     - 0.349 ns
   * - 150 C
     - 6.9998637
     - 6.9999430
     - 284 ns
     - 0.177 ns

The full nonlinearity over +-50 mV in 1 mV steps was taken from the model,
with each state's transfer fitted by a cubic through the 11 levels of the
linearity transient at each corner (make nonlinearity, commit 5cfcd51). The
last column gives the nonlinearity of the 11 transistor levels themselves.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Model, 101 levels
     - Transistors, 11 levels
     - Limit
   * - typical
     - 0.00060 %
     - 0.00046 %
     - 0.05 %
   * - slow
     - 0.00030 %
     - 0.00033 %
     - 0.05 %
   * - fast
     - 0.00062 %
     - 0.00053 %
     - 0.05 %
