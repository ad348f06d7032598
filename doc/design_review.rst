.. ============================================================================
.. design_review.rst   Review of the vitora plan and its follow-up
.. ============================================================================

=======================
vitora plan review
=======================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it
and were given only the requirements and the plan. Each finding below was
shown with a concrete failing case, and the plan was changed before any
circuit was drawn. The table gives the case, its severity, the fix and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Broken at one inverting input with the other op-amp closed, the ring
       loop crosses near a gain of 2.6 and reads about 100 degrees while the
       common-mode follower loop has 45.
     - high
     - The loop bench breaks the common-mode loop, the differential loop and
       each op-amp alone in every state, and the row takes the worst.
     - loop bench, row phase_margin. Planted fault miller_third (a third
       of the Miller capacitor) must fail the row.
   * - R2
     - A model with linear settling returns the mean of the held gains, so
       it cannot show the dynamic error of the state changes.
     - high
     - The dynamic error is budgeted as an area of 0.01 %. The model takes
       the error area of one state change from a block run.
     - The gain bench prints held_vs_rot_pct and model_err_pct side by
       side at every corner (row model_agreement), and the model bench
       prints the time constant and the error area (rows model_tau and
       model_area). The three-times dead-time copy is recorded in the
       design notes.
   * - R3
     - A gain window that opens on the excitation reversal reads 0.22 % low.
     - medium
     - The reversal is on a clock edge and the second window opens two
       periods later. The first window opens after the bias, the polarity
       load and two clocks of settling.
     - Every gain run also takes the gain with the -40 mV window one period
       later, own row late_window (within 0.002 %). The +40 mV window cannot
       move later without taking in the reversal.
   * - R4
     - The polarity was loaded only at a rotation boundary, so the first
       rotation after enable ran with the wrong sign.
     - high
     - After release the state holds at 0 while the synchronisers fill, then
       the polarity is loaded and rotation starts.
     - gain bench prints the sign of each rotation's average, own row
       rotation_sign at both polarities. seq_gates releases en with pol high
       and sees polx high for the whole first rotation at transistor level,
       at every corner, as the RTL does. The sequencer bench releases en
       with pol high 18 times and sees every state of the first rotation
       crossed, and the model's output inverted (row logic_bench).
   * - R5
     - A one-hot ring register never leaves an illegal state; two adjacent
       lines short outp to outn.
     - high
     - The state is a 3-bit counter and the one-hot lines are registered
       from its next state.
     - The sequencer bench starts from all 2048 values of the counter and
       the one-hot register without reset; the controls must be legal one
       clock later and never have adjacent lines high for the next eight
       (row logic_bench).
   * - R6
     - The bias enable needed the clock, and the start-up figure could not
       see a bias that never starts.
     - high
     - en drives the bias through its own switch driver. The figure is the
       deviation from an operating point solved at the intended state, and
       the start-up branch current is printed.
     - startup bench, row startup, own row startup_branch (start-up branch
       current under 1 % of the bias). Planted fault startup_open must fail
       the startup row.
   * - R7
     - A strobe shorter than a clock period was lost by a plain synchroniser.
     - medium
     - Each strobe toggles a flip-flop clocked by the strobe, and the toggle
       is synchronised.
     - seq_gates steps once on a 2.5 ns and on a 1.5-clock strobe, and not
       on a strobe with test low, at transistor level at every corner. The
       sequencer bench gives 1000 strobes of 20 ns, half a period and three
       periods at random phase, each counted once, and 200 with test low,
       none counted (row logic_bench).
   * - R8
     - The level shifter was sized at the wrong corner and had no bench.
     - medium
     - A switch bench drives one driver from a kit flip-flop and prints flip,
       delays and overlap, at the corners and at the sf crossing.
     - switch bench, own rows switch_flip, switch_dead_time_min and
       switch_dead_time_max at the three corners, and their switch_sf twins
       at sf, -40 C, 3.6 V and 1.08 V (bench switch_sf).
   * - R9
     - The gain runs were about 2.6 times heavier than planned.
     - high
     - Eight registered one-hot lines drive the 48 controls through kit
       buffers.
     - Device count, the 160 us slice before and after the co-simulated
       sequencer, and the CPU of each gain run are in the README.
   * - R10
     - The op-amp was sized for 17.5 kohm and a 2 MHz unity-gain frequency.
     - medium
     - At least 94 dB into 8.75 kohm at every corner and 2.6 MHz at slow.
     - opamp bench at every corner; the in-place gain at fast, inferred from
       the held-state gain error, is recorded in the design notes.
   * - R11
     - Sense taps on the unit heads pick up the p current.
     - medium
     - Star point at each node in the layout.
     - ring_ratio on the drawn ring (capacitance extraction in CI, and once
       with resistance, recorded in the design notes), then gain_extracted
       at slow.
   * - R12
     - At reltol 1e-3 a 1.25 V node converges to 1.25 mV.
     - medium
     - The gain transient runs with method=gear and reltol=1e-4.
     - The typical gain run at reltol 1e-5, outside CI, is recorded in the
       design notes.

2 Second review
===============

Three further cases were found by reading the plan and the specification.
They are entered below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A ring that never rotates passes every transistor row, because
       without mismatch every state has a gain of 7.
     - high
     - The gain transient records the force-switch control lines and counts
       every clock period in the windows whose state is not the next one.
     - own row rotation (gain.rotation_errors at most 0), both polarities.
   * - S2
     - A polarity multiplexer that never crosses passes rows that take the
       magnitude of the gain.
     - high
     - The expected gain is +7 at polarity 0 and -7 at polarity 1, and every
       error is taken from the signed slope.
     - gain bench (gain_err_pct, held_vs_rot_pct); unit tests of the signed
       error.
   * - S3
     - Phase margin at zero input hides the worst case, because the output
       current at 50 mV lowers the second pole.
     - medium
     - The loop bench runs at -50, 0 and +50 mV and takes the worst.
     - loop bench, row phase_margin.

3 Review of the first cut
=========================

The first cut was reviewed as at a design review, on the circuits and
benches and on the logic, the measurement code and its tests. The table
gives each finding in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RV1
     - With vdda up and vddl absent every switch-driver latch settled with
       its switch closed, so the bias ran with en low and F1 and F2 fought
       on every node.
     - high
     - An always-on long PMOS lifts one latch node and a weak NMOS clears
       the other, so without vddl the switch opens and the bias stays off.
       The delay capacitor returns to vdda, so the delay node starts high.
     - startup bench cases with vddl held at 0 and with vddl late, own rows
       startup_unpowered_bias (under 1 % of the running bias) and
       startup_unpowered_closed (no switch closed).
   * - RV2
     - The held bench opened all 48 switches for its first 12 us, so the
       op-amps railed and state 0 closed onto them. One mismatch sample
       stopped there.
     - medium
     - State 0 is closed from time zero, as after reset, and held for 6 us
       longer than the other states while the bias starts.
     - held bench, all 20 mismatch samples (row held_sigma).
   * - RV3
     - The switch bench judged the 30 ns upper limit of the dead time on
       the shortest of its three dead times.
     - medium
     - The bench prints dead_min_ns and dead_max_ns. The first is held to
       10 ns and the second to 30 ns.
     - own rows switch_dead_time_min, switch_dead_time_max and their sf
       twins.
   * - RV4
     - The gain measurement had no test, so a zero gap before the second
       window together with a swapped expected sign passed every test.
     - medium
     - tests/test_gain.py feeds the gain measurement a synthetic rotating
       waveform with known state gains, a settling lag, a reversal tail and
       the sequencer's release delay, at both polarities.
     - pytest. Each of the two mutations alone fails four tests.
   * - RV5
     - The rule that exactly one state line is high had no test.
     - medium
     - Cases with two adjacent lines high and with no line high.
     - pytest (tests/test_measure.py).
   * - RV6
     - The nonlinearity's worst deviation was tested only with an odd bow.
     - low
     - y = 7x + a x^2 with a = +0.5 and -0.5, each 0.1071 %, on the
       formula and on a synthetic linearity transient.
     - pytest (tests/test_measure.py).
   * - RV7
     - A nan in a data file printed nan and exited 0.
     - low
     - read_wrdata rejects values that are not finite.
     - pytest, cases nan, inf and -inf.
   * - RV8
     - The held deck's timing and the simulator options were each kept in
       two places.
     - low
     - The held and linearity posts read their timing from the deck's
       .param lines. benches/crossing.py and scripts/typical.py take the
       simulator options from the sign-off configuration.
     - pytest (timing read from the decks).

4 Review of the plan's changes
==============================

After the first cut the plan changed (co-simulated sequencer, defined
driver state without vddl, held and linearity transients, KLU, the CPU
budget, the drawn ring's own row). The findings on those changes are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The gain_extracted row named a bench that the plan had dropped, so
       it could never be met.
     - high
     - The row takes gain.extracted_err_pct, which the gain bench prints
       only when its netlist says that vitora_ring was extracted by Magic.
     - gain bench at slow on the drawn ring (row gain_extracted), and a
       unit test with both kinds of netlist.
   * - P2
     - The CPU budget did not close on the measured rates.
     - high
     - KLU in every transient, the co-simulated sequencer, a shorter held
       transient, linearity as one transient, the clock without its
       ten-segment edges, and a narrower loop sweep.
     - The CPU of one whole make test is in the README. It is over the
       budget, and the run-time budget stays in the pending list with the
       measured figures (design notes, CPU of the whole run).
   * - P3
     - An extraction with capacitance only cannot see a sense tap on a wire
       that carries the p current.
     - high
     - CI extracts capacitance only. The ring was extracted once with
       resistance too.
     - Recorded in the design notes (ring_ratio on the RC extraction and
       the resistance from each sense contact to its star point).
   * - P4
     - With en high while the supplies rise, two adjacent one-hot lines can
       close F1 and F2 on one node until the first clock edge.
     - medium
     - en must be low while either supply rises and for one clock after.
       This is in the pin table, and the start-up bench's en-high case
       drives the bias alone.
     - startup bench cases of RV1.
   * - P5
     - The model bench took its held gains from DC operating points of
       vitora_core, which took about 2 minutes each at slow and fell back to
       transient ones at fast, so the model fault could only time out.
     - medium
     - The model's held gains, time constant and error area come from one
       short transient, the held-state transient with the excitation
       reversed in the middle of each state.
     - model bench at every corner, rows model_tau and model_area, and the
       planted fault miller_triple (a Miller capacitor three times too
       large) must fail model_tau. Its CPU at each corner is in the README.

5 Review of the built specification
===================================

The signed-off specification was reviewed for what its passing figures
hide, from its netlists, benches, layout script, datasheet and one sign-off
run's waveforms, with a few short runs of the blocks. The table gives each
finding in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The input offset is reported from corner runs without mismatch
       (1.5 uV), while the held bench's mismatch samples read millivolts,
       so a converter sized from the datasheet can clip a 3-sigma part.
     - high
     - The held bench prints the input-referred offset over the rotation
       and the worst state's output offset, and the datasheet, its tester
       table and the README give their spread and the output range that a
       converter needs.
     - held bench, 20 mismatch samples: reported rows offset_in,
       offset_in_mean, offset_in_sigma, offset_out, offset_out_mean and
       offset_out_sigma; unit tests of the offset reader.
   * - D2
     - Every bench loads the outputs with a fixed 2 pF, so nothing tells
       the converter how long its switched sampling capacitor must acquire
       after a sample of the other polarity.
     - high
     - A bench with the converter's load, a kit transmission gate and a
       2 pF cap_cmim on each side precharged to the other output's level,
       on a held state at +40 mV. The datasheet states the converter's
       minimum acquisition time.
     - acquisition bench at every corner, own row acquisition_time (at
       most 5 us to 0.01 %); unit tests of the settling reader.
   * - D3
     - The op-amp bench fed the op-amp from an ideal 10 uA, and the
       cascode bias, set by I times R, left the PMOS cascodes 21 to 69 mV
       above saturation at fast.
     - medium
     - The op-amp bench is fed from vitora_bias. A triode PMOS replica
       sets the cascode bias from the mirror's saturation voltage, and the
       cascode, mirror and output devices were resized.
     - make saturation on the schematic at slow and fast (at least 0.1 V on
       every cascode and mirror; 0.120 V at least), recorded in
       doc/records. On the extraction, the own row opamp_dc_gain of the
       op-amp's configuration (at least 94 dB into 8.75 kohm).
   * - D4
     - Every figure called the ring extracted while only its capacitance
       was, and the ring's sn tap sat on the f2 force current's path.
     - medium
     - Each bench's source line names every cell extracted by Magic and
       what was extracted. The f2 and sn columns of every switch group
       were exchanged, so sn sits off the force path as sp does.
     - make rc: the sense contacts' resistance on the ring extracted with
       resistance, ring_ratio on it, and the slow gain run, recorded in the
       design notes; ring_ratio and LVS of the ring's configuration.
   * - D5
     - The op-amps' flicker noise (10.2 uV/rtHz at 1 Hz) sets the chip's
       resolution near 12 bits.
     - medium
     - Deferred: a larger input pair costs the common-mode loop its
       margin, so lower noise needs a chopped first stage, planned with
       the modes. The datasheet adds the residual after the converter's
       reversed-signal calibration.
     - make calibration, from the noise record: 10.9, 9.5 and 8.3 uV rms
       at 1, 10 and 100 frames a second (datasheet, Section 6).
   * - D6
     - The README's pin table did not say when pol takes effect, so a
       converter could read a mix of both polarities.
     - low
     - Both pin tables give the latency, 3 to 10 clocks while rotating
       and 3 clocks in test mode.
     - none beyond reading.

6 Review of the plan for drawing the rest of the IP
===================================================

The plan's steps for drawing the op-amp, the switch driver, the bias, the
polarity multiplexer and the assembled core were reviewed against the
specification and the measured run times. Every part that they concern
is now built, so each finding has its row below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P6
     - The gain, held and model benches included spice/vitora_core.sp
       themselves and matched only the extracted ring, so a drawn core
       would have run as a schematic and extracted_err_pct would not have
       printed.
     - high
     - vitora_core is listed with its layout, and the benches that
       instantiate it (gain, held, model, acquisition) list it as their
       cell. ngspice.own_cells drops a deck's own copy of a cell that the
       netlist holds, and extracted_err_pct prints when the ring is
       extracted alone or inside the core. The source line names the core
       and says that it is flat, with its blocks.
     - unit tests in tests/test_ngspice.py (own_cells, extracted_ring,
       the source line) and tests/test_acquisition.py; gain_extracted on
       the extracted core at slow in the whole run.
   * - P7
     - Listing the core alone would have put the loop, start-up and switch
       benches back on schematics, and the loop bench's bus loads would
       never have seen the core's wiring.
     - high
     - The leaf cells keep their layout keys beside the core's. The loop
       bench became a command bench (benches/loop.py) that reads each bus
       net's capacitance from the core's extraction, less what the ring,
       op-amp and multiplexer extractions already hold on their ports,
       and puts it in place of the estimates.
     - tests/test_loop.py (loads from a cut-down netlist, a lighter core
       and a missing net fail); the loop bench's printed load_*_ff lines
       and source line in the whole run.
   * - P8
     - The extraction renames every device, so device probes void a run on
       a drawn cell, and a vds - vdsat row on the extracted op-amp has no
       net to read.
     - high
     - Benches on drawn cells read ports and nets only. The op-amp's
       saturation margins are a schematic record, and its DC gain row
       guards them on the extraction. The start-up bench reads the bias
       from ammeters on ib1 and ib2 and checks ports only. The start-up
       branch current has no port measurement within 1 % (design notes,
       Section 8.2), so startup_branch runs its own deck on the bias
       schematic and says so.
     - opamp_dc_gain of the op-amp's configuration and the dead-time rows
       of the driver's, both on their extractions; make saturation on the
       schematic; the bias's own start-up row and the start-up bench's rows
       on the extracted bias.
   * - P9
     - Each finger and unit becomes its own simulated device, so the gain
       runs grow by 10 to 20 % against the CPU budget.
     - medium
     - Dummies drawn as poly over no diffusion, split devices drawn with
       few instances, and the 160 us gain slice at slow timed on each
       extraction before its layout key lands (make slice).
     - the README's run-time table: device counts, slice ratios (0.97 to
       1.03 for each leaf against its schematic, 1.24 for the core against
       the leaves) and the CPU of the whole run (480 CPU-minutes and 70
       minutes of wall time, commit d4ac71d: the wall time within the
       budget, the CPU and five of the six gain runs over it and on the
       pending list).
   * - P10
     - The first-cut driver needed a tile of at least 17 x 101 um, so two
       arrays of 24 beside the ring would take about 0.09 mm2 with no
       channel for the gate pairs.
     - high
     - XMU1 in four series sections, XRD in six PCell stripes and both
       cmim over the devices: a 13.5 x 40.3 um tile, arrays of 3 rows of
       8 tiles, 108 um wide, with 6 um channels.
     - the driver's configuration (area 544 um2, dead-time rows on the
       extraction at every corner); the start-up bench's unpowered rows and
       the switch bench's sf crossing on the extraction; the kit's DRC on
       the 24-tile array.
