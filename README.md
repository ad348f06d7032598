# vitora

vitora is a dynamic-feedback instrumentation amplifier IP for IHP SG13G2 with
an absolute differential gain of 7. It reads a strain-gauge Wheatstone bridge
in industrial pressure transmitters that are never recalibrated, so its gain
must not depend on resistor mismatch, drift or temperature.

Two identical op-amps force a ring of eight matched rppd units through
switches. In each state the ring is split into m = 3 units, q = 1, n = 3 and
a load unit p = 1, giving a held gain of 1 + (M + N)/Q. The ring rotates one
position per clock, so each unit serves once as q, three times in m and three
times in n, and the first-order mismatch terms cancel in the average
(A High-Temperature Electronic System for Pressure-Transducers, Section II,
equations (3) and (4)). The inverting inputs and the outputs are sensed on
the ring through switches that carry no current, so switch resistance stays
out of the gain.

```
              bias en driver           pol drivers
   en ───────────┬──────────┐      ┌────────────────┐
                 v          │      v                │
            vitora_bias     │  vitora_polmux        │
              │ ib1 ib2     │   │ a1   │ a2         │
              v             │   v      v            │
   inp ──>  op-amp 1 ── f1 ─┼─> vitora_ring <── f2 ── op-amp 2  <── inn
               ^  (s1 sense)│   8 rppd units,  (s2 sense)  ^
               └────────────┼── 48 switches ───────────────┘
                            │     │ sp     │ sn
   clk, test, strobe, pol   │     v        v
        ──> vitora_seq ─────┴─> outp     outn ──> converter, 2 pF each
            48 controls ──> 48 vitora_swdrv (level shift, break-before-make)
```

## Results

The table below is written by scripts/datasheet.py from the figures of one
whole sign-off run and is the same as the characteristics table of the
datasheet (doc/datasheet.rst, Section 4). The corners are typical (tt,
3.3 V, 27 C), slow (ss, 3.0 V, -40 C, wcs passives) and fast (ff, 3.6 V,
150 C, bcs passives). The Source column says whether a figure comes from
the model, from transistors with the drawn cells as extracted by Magic
from their layouts (capacitance only), or from schematics with estimated
wire loads. signoff's own report calls every figure of this configuration
a schematic one, so the column is read from the netlist of each run
instead.

<!-- results: written by scripts/datasheet.py -->
Figures of the signoff run of commit d4ac71d; polarity 0 / 1 where a row has both.

| Row | Limit | Typical | Slow | Fast | Source | Status |
|---|---|---|---|---|---|---|
| function_typical | -0.2 to 0.2 % | -0.00999 / -0.00999 |  |  | transistors; core extracted flat with its blocks, capacitance only | met |
| gain_error | -0.2 to 0.2 % | -0.00999 / -0.00999 | -0.01037 / -0.01037 | -0.01213 / -0.01213 | transistors; core extracted flat with its blocks, capacitance only | met |
| gain_extracted | -0.2 to 0.2 % |  | -0.01037 / -0.01037 |  | transistors; core extracted flat with its blocks, capacitance only | met |
| held_vs_rotating | -0.03 to 0.03 % | 0.00654 / 0.00658 | 0.00634 / 0.0063 | 0.00761 / 0.00781 | transistors; core extracted flat with its blocks, capacitance only | met |
| supply_current | at most 450 uA | 307.99 / 307.99 |  |  | transistors; core extracted flat with its blocks, capacitance only | met |
| input_offset | reported | 0.69 / -0.69 | 0.46 / -0.46 | 0.92 / -0.92 | transistors; core extracted flat with its blocks, capacitance only | measured (stretch) |
| gain_error_tight | -0.05 to 0.05 % | -0.00999 / -0.00999 | -0.01037 / -0.01037 | -0.01213 / -0.01213 | transistors; core extracted flat with its blocks, capacitance only | met (stretch) |
| held_sigma | at most 0.03 % | 0.00032421 |  |  | transistors; core extracted flat with its blocks, capacitance only | met |
| state_sigma | reported | 0.18397 |  |  | transistors; core extracted flat with its blocks, capacitance only | measured (stretch) |
| linearity | at most 0.05 % | 0.00083 | 0.00095 | 0.00054 | transistors; core extracted flat with its blocks, capacitance only | met |
| phase_margin | at least 55 deg | 66.268 | 69.523 | 61.322 | transistors; bias, op-amp, polarity multiplexer, ring extracted, capacitance only; bus loads from the core's extraction | met |
| startup | at most 1 % | 0.0065811 | 0.0065305 | 0.0068003 | transistors; bias, op-amp, polarity multiplexer, switch driver extracted, capacitance only | met |
| model_agreement | -0.02 to 0.02 % | -0.00139 / -0.00084 | -0.00145 / -0.00133 | -0.00113 / -0.00025 | model against transistors | met |
| logic_bench | at most 0 | 0 |  |  | RTL in Icarus | met |
| logic_reset | at most 0 | 0 |  |  | RTL in Icarus | met |
| flow_setup | at least 0 ns | 998.69 |  |  | OpenROAD flow | met |
| flow_hold | at least 0 ns | 0.096334 |  |  | OpenROAD flow | met |
| flow_route | at most 0 | 0 |  |  | OpenROAD flow | met |
| rotation | at most 0 | 0 / 0 | 0 / 0 | 0 / 0 | transistors; core extracted flat with its blocks, capacitance only | met |
| rotation_sign | at most 0 | 0 / 0 | 0 / 0 | 0 / 0 | transistors; core extracted flat with its blocks, capacitance only | met |
| late_window | -0.002 to 0.002 % | 0 / 0 | 0 / 0 | 0 / 0 | transistors; core extracted flat with its blocks, capacitance only | met |
| model_tau | at most 430 ns | 258.11 | 298.53 | 223.37 | transistors; core extracted flat with its blocks, capacitance only | met |
| model_area | -1.6 to 1.6 ns | -1.2382 | -1.217 | -1.3657 | transistors; core extracted flat with its blocks, capacitance only | met |
| offset_in | reported | 4081.6, largest of 20 |  |  | transistors; core extracted flat with its blocks, capacitance only | measured (stretch) |
| offset_in_mean | reported | 391.45 |  |  | transistors; core extracted flat with its blocks, capacitance only | measured (stretch) |
| offset_in_sigma | reported | 1987.3 |  |  | transistors; core extracted flat with its blocks, capacitance only | measured (stretch) |
| offset_out | reported | 28.691, largest of 20 |  |  | transistors; core extracted flat with its blocks, capacitance only | measured (stretch) |
| offset_out_mean | reported | 2.7484 |  |  | transistors; core extracted flat with its blocks, capacitance only | measured (stretch) |
| offset_out_sigma | reported | 13.951 |  |  | transistors; core extracted flat with its blocks, capacitance only | measured (stretch) |
| startup_branch | at most 1 % | 0.19123 | 0.03785 | 0.27071 | transistors; op-amp, switch driver extracted, capacitance only; bias schematic | met |
| startup_unpowered_bias | at most 1 % | 0.13564 | 0.25409 | 0.061104 | transistors; bias, op-amp, polarity multiplexer, switch driver extracted, capacitance only | met |
| startup_unpowered_closed | at most 0 | 0 | 0 | 0 | transistors; bias, op-amp, polarity multiplexer, switch driver extracted, capacitance only | met |
| switch_flip | at least 1 | 1 | 1 | 1 | transistors; switch driver extracted, capacitance only | met |
| switch_dead_time_min | at least 10 ns | 14.676 | 16.72 | 13.61 | transistors; switch driver extracted, capacitance only | met |
| switch_dead_time_max | at most 30 ns | 14.68 | 16.72 | 13.62 | transistors; switch driver extracted, capacitance only | met |
| switch_sf_flip | at least 1 | 1 |  |  | transistors; switch driver extracted, capacitance only | met |
| switch_sf_dead_time_min | at least 10 ns | 13.46 |  |  | transistors; switch driver extracted, capacitance only | met |
| switch_sf_dead_time_max | at most 30 ns | 13.47 |  |  | transistors; switch driver extracted, capacitance only | met |
| seq_gates | at most 0 | 0 | 0 | 0 | gate netlist, transistors | met |
| gate_netlist | at most 0 | 0 |  |  | gate netlist in Icarus | met |
| gate_reset | at most 0 | 0 |  |  | gate netlist in Icarus | met |
| acquisition_time | at most 5 us | 1.6434 | 1.893 | 1.4486 | transistors; core extracted flat with its blocks, capacitance only | met |
| idd_by_corner | reported uA | 307.99 | 231.77 | 479.52 | transistors; core extracted flat with its blocks, capacitance only | reported |
| spread_ratio | at least 10 | 567.45 |  |  | transistors; core extracted flat with its blocks, capacitance only | recorded (stretch) |
| ring_ratio | -0.05 to 0.05 % | 3.8034e-07 | 7.3399e-08 | 0.0013755 | transistors; ring extracted, capacitance only | met |
| ring_drc | clean | no violation |  |  | layout | met |
| ring_lvs | match | 106 devices and 104 ports match |  |  | layout | met |
| ring_area | reported um2 | 13983 |  |  | layout | reported |
| opamp_dc_gain | at least 94 dB | 107.32 | 106.49 | 100.61 | transistors; bias, op-amp extracted, capacitance only | met |
| opamp_drc | clean | no violation; no violation |  |  | layout | met |
| opamp_lvs | match | 17 devices and 6 ports match; 27 devices and 6 ports match |  |  | layout | met |
| opamp_area | reported um2 | 14580 |  |  | layout | reported |
| swdrv_flip | at least 1 | 1 | 1 | 1 | transistors; sg13g2_buf_1, sg13g2_dfrbp_1, switch driver extracted, capacitance only | met |
| swdrv_dead_time_min | at least 10 ns | 14.677 | 16.72 | 13.61 | transistors; sg13g2_buf_1, sg13g2_dfrbp_1, switch driver extracted, capacitance only | met |
| swdrv_dead_time_max | at most 30 ns | 14.68 | 16.72 | 13.62 | transistors; sg13g2_buf_1, sg13g2_dfrbp_1, switch driver extracted, capacitance only | met |
| swdrv_drc | clean | no violation |  |  | layout | met |
| swdrv_lvs | match | 27 devices and 6 ports match |  |  | layout | met |
| swdrv_area | reported um2 | 544.05 |  |  | layout | reported |
| bias_startup | at most 1 % | 0.00026123 | 0.0002275 | 0.00038492 | transistors; bias extracted, capacitance only | met |
| bias_drc | clean | no violation |  |  | layout | met |
| bias_lvs | match | 17 devices and 6 ports match |  |  | layout | met |
| bias_area | reported um2 | 2996.9 |  |  | layout | reported |
| polmux_ron | at most 5 kohm | 0.63158 | 0.78379 | 0.69286 | transistors; polarity multiplexer, switch driver extracted, capacitance only | met |
| polmux_drc | clean | no violation; no violation |  |  | layout | met |
| polmux_lvs | match | 8 devices and 10 ports match; 27 devices and 6 ports match |  |  | layout | met |
| polmux_area | reported um2 | 911.36 |  |  | layout | reported |
| core_held_gain | -0.05 to 0.05 % | -0.0025692 | -0.0027463 | -0.0040383 | transistors; core extracted flat with its blocks, capacitance only | met |
| core_area | at most 120000 um2 |  |  |  | layout | met |
| core_drc | clean | no violation |  |  | layout | met |
| core_lvs | match | 1562 devices and 58 ports match |  |  | layout | met |
<!-- end of results -->

Every analog block is drawn: the ring, the op-amp, the switch driver, the
bias and the polarity multiplexer, which make the 56 analog instances of
vitora_core (the ring, two op-amps, 51 drivers, the bias and the
multiplexer), and the core itself, which places and wires them. Each passes
the kit's DRC and matches its schematic in LVS in its own configuration,
with a row on the block alone: ring_ratio, opamp_dc_gain, the dead-time
rows, bias_startup, polmux_ron, and core_held_gain with core_area. In
signoff/vitora.toml the core is listed with its layout beside the leaves,
so the gain, held, model, linearity and acquisition benches simulate the
core's flat extraction, inter-block wiring included, while the loop,
start-up and switch benches simulate the leaves' extractions and the loop
bench takes its bus loads from the core's. The start-up branch current
needs device probes, so its row alone runs on the bias schematic (design
notes, Section 8.2).
Every row that is not met, and every part not built, is listed in
signoff/pending, which every test run prints at its end.

## Layout

Each drawn cell is one KLayout script in layout/ with the kit's PCells.
The pictures below are written by layout/plot_layout.py from the GDS that
`make gds` builds.

| Cell | Size | Area | Matching |
|---|---|---|---|
| vitora_ring | 118 x 118 um | 13,983 um2 | ten rppd units in one row, the outer two shorted dummies; one star point a node |
| vitora_opamp | 127 x 115 um | 14,580 um2 | input pair as an ABBA quad with poly dummies, matched pairs interdigitated, double guard ring |
| vitora_swdrv | 13.5 x 40.3 um | 544 um2 | tile with shared rails; 3 rows of 8 make an array 108 um wide with 6 um channels |
| vitora_bias | 58.1 x 51.6 um | 2,997 um2 | sinks as 4/2 um units about XMN1, PMOS mirror ABBA, resistor halves between dummies, double guard ring |
| vitora_polmux | 25.6 x 35.6 um | 911 um2 | eight single-finger switches, one column a path, vss shields between input and output tracks, double guard ring |
| vitora_core | 258.2 x 425.0 um | 109,528 um2 | ring between two 3 x 8 driver arrays, op-amps in one orientation with equal routes to the buses (77.15 um force, 76.55 um sense), rail rings and a p-tap ring round it |

![vitora_ring](doc/vitora_ring_layout.png)

![vitora_opamp](doc/vitora_opamp_layout.png)

![vitora_swdrv](doc/vitora_swdrv_layout.png)

![vitora_bias](doc/vitora_bias_layout.png)

![vitora_polmux](doc/vitora_polmux_layout.png)

![vitora_core](doc/vitora_core_layout.png)

vitora_core is the macro that an integrator places, within the plan's
0.12 mm2, with its LEF abstract (build/lef/vitora_core.lef). Its pins are
labelled on the outline as below.

| Pin | Side | Metal |
|---|---|---|
| c_f1_0 ... c_sn_7 (48), en, pols, polx | left | Metal2 |
| vss, vddl, vdda | rail rings, labelled on the left | Metal3 |
| inp, inn | right | Metal5 |
| outp, outn | right | Metal4 |

## Use

The project needs these tools on the PATH: ngspice, Yosys with read_slang,
Icarus Verilog, OpenROAD with the OpenROAD flow scripts at FLOW_HOME (for
the sequencer's flow), KLayout, Python 3 with pytest, and `signoff`, the
sign-off command of this workplace. PYTHON_EXE must name a Python with
KLayout's module, and PDK_ROOT must hold ihp-sg13g2. `make datasheet` also
needs matplotlib, which it installs when it is missing. Only a last line of
SIGNOFF PASS from `signoff run` is signed off, and SIGNOFF OPEN means that
every failure is on the pending list.

The commands below do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make typical` | runs the rotating gain transient at the typical corner for both polarities side by side, on the schematic with the sequencer co-simulated, and ends with one line that gives both gains (in a fresh clone of ec49e4a: "typical, schematic: rotating gain +7.00004 at polarity 0, -7.00004 at polarity 1", exit 0, 2,722 s of CPU for the two runs, about 23 minutes each, and 53 minutes of wall time at low priority beside a whole CI run) |
| `make test` | runs the unit tests, builds the sequencer's gate netlist and the drawn cells' layouts from source, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make flow` | runs the kit's stock OpenROAD flow on the sequencer into build/flow |
| `make datasheet` | after a whole `make test`, writes the datasheet's characteristics table, the results above and the plots from build/signoff |
| `make temperature`, `make nonlinearity`, `make noise` | the records made outside CI with the model and with .noise (datasheet, Section 8) |
| `make crossings` | runs the short benches once at the corner crossings, outside CI |
| `make saturation` | the op-amp's vds - vdsat at slow and fast on the schematic, fed from vitora_bias, into doc/records |
| `make calibration` | the noise left after the converter's reversed-signal calibration, from the noise record |
| `make rc` | the ring extracted with wire resistance: its sense contacts' resistance, ring_ratio and the slow gain run |
| `make slice` | the 160 us slice of the gain transient at slow with and without the layout keys of CELLS (default: the core, whose reference run takes the leaves' extractions), which each layout key needs before it lands |

## Pins

The IP has the pins below. Digital pins are 1.2 V CMOS levels referred to vss.

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | bridge sense wires, common mode near 1.25 V; must stay between vss and vdda, since a bridge excited before vdda is up feeds vdda through the input switches |
| outp, outn | output | differential output, 2 pF converter load on each side |
| clk | input | 64 kHz rotation clock, 2 ns edges |
| en | input | high enables; low powers the bias down at once and resets the sequencer; must be low while either supply rises and for one clock after both are valid |
| pol | input | high crosses the inputs, so the output is inverted; a change takes effect at the next rotation boundary, 3 to 10 clocks later, or 3 clocks later in test mode (datasheet, Section 3) |
| test | input | high holds the present state |
| strobe | input | in test mode each rising edge steps the ring one position |
| vdda | supply | 3.0 to 3.6 V |
| vddl | supply | 1.2 V logic |
| vss | supply | ground and substrate |

## Offset and the converter

The offset is not bounded, because the converter's four-signal calibration
removes it, but the converter's range must hold it. The held bench gives it
over the 20 mismatch samples at typical (CI run of commit d4ac71d, the
core extracted flat with its blocks, capacitance only). The input offset is the mean over
the eight ring states, which is what the rotating output carries. The
output offset is that of the state with the largest one, which is what a
converter that samples single states must hold.

| Figure | Mean | Sigma | Largest of 20 |
|---|---|---|---|
| Input-referred offset | 0.39 mV | 1.99 mV | 4.08 mV |
| Output offset of the worst state | 2.7 mV | 14.0 mV | 28.7 mV |

At +-50 mV the signal spans +-350 mV at the output, so the converter needs
a differential range of at least +-400 mV, which holds the mean and three
sigma of the output offset (45 mV).

The converter's sampling capacitor of 2 pF, precharged to the other output
polarity's level, settles within 0.01 % after 1.64 us at typical, 1.89 us
at slow and 1.45 us at fast (acquisition bench, same run, at +40 mV), so
the converter must acquire for at least 1.9 us.

## Run time

The device count is taken by scripts/count_devices.py from the schematics
and from the cell netlist of a gain run, in which signoff puts the drawn
cells as extracted. The extraction keeps every finger, so the drawn op-amp
has 84 devices against its 27 schematic lines. In the whole-IP transients
the sequencer's gate netlist is replaced by its RTL co-simulated in Icarus,
with a kit buffer at transistor level on each of its 50 outputs, so the
rotating transient simulates vitora_core and 50 buffers.

| Netlist | First cut | Schematics now | Simulated in the gain bench |
|---|---|---|---|
| vitora_core | 1356 | 1562 | 1683, one flat extraction |
| vitora_opamp | 27 | 27 | 84 |
| vitora_swdrv | 23 | 27 | 27 |
| vitora_seq | 1104 | 1104 | co-simulated RTL |

Each layout key was timed before it landed on the 160 us slice of the
gain transient at slow (make slice, scripts/slice.py), with the key and
without it, side by side.

| Slice at slow | With the key | Without it | Ratio |
|---|---|---|---|
| ring alone drawn, first-cut op-amp and driver (commit d497326) | 298 s | 300 s | 0.99 |
| op-amp drawn and repaired (commit fad39f7) | 334 s | 325 s | 1.03 |
| op-amp and driver drawn (commit 4545f65) | 356 s | 366 s | 0.97 |
| bias drawn | 375 s | 386 s | 0.97 |
| polarity multiplexer drawn | 365 s | 365 s | 1.00 |
| core drawn, against the leaves without wiring between them (commit ed18dbf) | 440 s | 355 s | 1.24 |

The whole `make test` of commit d4ac71d (`/usr/bin/time bash .ci/run` in
a fresh clone on eight cores, with an empty HOME and CI=true) took 480
minutes of CPU (28,679 s user and 127 s system) and 70 minutes of wall
time. It ended with exit 0: every row of every configuration was met, the
four planted faults were caught, and SIGNOFF PASS was given for vitora,
vitora_bias, vitora_core, vitora_opamp, vitora_polmux, vitora_ring and
vitora_swdrv. The wall time is within the plan's budget for eight cores
(75 minutes), but the CPU is not (450 minutes), nor are five of the six
gain runs (35 CPU-minutes for one bench run), because the extracted
core costs about a quarter more CPU in every bench that simulates it
(design notes, Sections 8.5 and 8.10; pending list, cpu_budget). The
benches took the CPU-minutes below, summed over the wall time of their run
folders (each run is one ngspice thread). The spans also hold each run's
start and its reading of the results, so they add up to 489 minutes, more
than the 480 that time measured for the whole run. The whole `make test`
of commit 795bee8, which changed only the datasheet's tester table, ran the
same way and took 468 minutes of CPU (27,974 s user and 131 s system) and
68 minutes of wall time, with exit 0 and SIGNOFF PASS for all seven
configurations. Its longest bench run, the gain run at slow and polarity
0, spent 2,252 s of ngspice CPU (1,940 s rotating and 312 s held, as
printed). Against the budget for two cores in the plan's Section 12.1
(200 CPU-minutes for the whole run, 20 for one bench run and 30 minutes of
wall time on eight cores), all three figures (468, 37.5 and 68 minutes)
are over, and cpu_budget stays on the pending list.

| Bench | Runs | CPU-minutes | Longest run |
|---|---|---|---|
| gain | 6 | 230 | 41.6 |
| held | 20 | 113 | 6.9 |
| loop | 3 | 24 | 9.7 |
| linearity | 3 | 18 | 6.7 |
| seq_gates | 3 | 16 | 5.7 |
| model | 3 | 15 | 5.5 |
| acquisition | 3 | 9 | 3.0 |
| startup | 3 | 7 | 2.4 |
| core_gain (vitora_core) | 3 | 5 | 1.9 |
| flow | 1 | 2 | 1.8 |
| every other bench of the seven configurations | 23 | 5 | 0.5 |
| faults: miller_third (loop), miller_triple (model), startup_open (startup), onehot_no_reset (sequencer) | 10 | 45 | 9.4 |

A gain run took 1,693 to 2,069 s for its rotating transient and 288 to
537 s for its held states (held_cpu_s and rotating_cpu_s as printed), 33 to
40 CPU-minutes in all. No rotating transient was repeated; the held states
of the fast run at polarity 1 were repeated once at a tighter reltol, as in
the runs of 9f246a5 and e6360d0. Against the run of 9f246a5, the held
states took the same time points and 0.4 to 3 % more CPU a point; the
rotating transients, now with 2 ns edges on the sequencer's outputs
(design notes, Section 8.8), took about the same points and 4 to 10 % more
CPU a point at slow and fast, and 19 % fewer points at typical, where none
was repeated; and the loop, model and seq_gates benches, whose decks did
not change, took 17, 14 and 9 % more CPU (design notes, Section 8.10).

