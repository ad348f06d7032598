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
Figures of the signoff run of commit f6111d3; polarity 0 / 1 where a row has both.

| Row | Limit | Typical | Slow | Fast | Source | Status |
|---|---|---|---|---|---|---|
| function_typical | -0.2 to 0.2 % | -0.00357 / -0.00358 |  |  | transistors, ring extracted | met |
| gain_error | -0.2 to 0.2 % | -0.00357 / -0.00358 | -0.00398 / -0.00398 | -0.00557 / -0.00557 | transistors, ring extracted | met |
| gain_extracted | -0.2 to 0.2 % |  | -0.00398 / -0.00398 |  | transistors, ring extracted | met |
| held_vs_rotating | -0.03 to 0.03 % | 0.00142 / 0.00144 | 0.00188 / 0.00203 | 0.0015 / 0.00152 | transistors, ring extracted | met |
| supply_current | at most 450 uA | 309.39 / 309.39 |  |  | transistors, ring extracted | met |
| input_offset | reported | 1.54 / -1.54 | 1.21 / -1.22 | 1.72 / -1.72 | transistors, ring extracted | measured (stretch) |
| gain_error_tight | -0.05 to 0.05 % | -0.00357 / -0.00358 | -0.00398 / -0.00398 | -0.00557 / -0.00557 | transistors, ring extracted | met (stretch) |
| held_sigma | at most 0.03 % | 0.00041059 |  |  | transistors, ring extracted | met |
| state_sigma | reported | 0.19885 |  |  | transistors, ring extracted | measured (stretch) |
| linearity | at most 0.05 % | 0.00043 | 0.00036 | 0.00055 | transistors, ring extracted | met |
| phase_margin | at least 55 deg | 77.162 | 79.901 | 72.475 | transistors, ring extracted | met |
| startup | at most 1 % | 0.0018971 | 0.0019936 | 0.002654 | transistors, schematic | met |
| model_agreement | -0.02 to 0.02 % | -0.00052 / -0.00049 | -0.00015 / -0.00027 | -0.00037 / -0.00029 | model against transistors, ring extracted | met |
| logic_bench | at most 0 | 0 |  |  | RTL in Icarus | met |
| logic_reset | at most 0 | 0 |  |  | RTL in Icarus | met |
| flow_setup | at least 0 ns | 998.69 |  |  | OpenROAD flow | met |
| flow_hold | at least 0 ns | 0.096334 |  |  | OpenROAD flow | met |
| flow_route | at most 0 | 0 |  |  | OpenROAD flow | met |
| rotation | at most 0 | 0 / 0 | 0 / 0 | 0 / 0 | transistors, ring extracted | met |
| rotation_sign | at most 0 | 0 / 0 | 0 / 0 | 0 / 0 | transistors, ring extracted | met |
| late_window | -0.002 to 0.002 % | 0 / 0 | 0 / 0 | 0 / 0 | transistors, ring extracted | met |
| model_tau | at most 430 ns | 255.61 | 299.08 | 213.07 | transistors, ring extracted | met |
| model_area | -1.6 to 1.6 ns | -0.3023 | -0.3179 | -0.2922 | transistors, ring extracted | met |
| startup_branch | at most 1 % | 0.18832 | 0.03757 | 0.26364 | transistors, schematic | met |
| startup_unpowered_bias | at most 1 % | 2.0105e-05 | 8.0483e-08 | 0.0047664 | transistors, schematic | met |
| startup_unpowered_closed | at most 0 | 0 | 0 | 0 | transistors, schematic | met |
| switch_flip | at least 1 | 1 | 1 | 1 | transistors, schematic | met |
| switch_dead_time_min | at least 10 ns | 20.134 | 23.66 | 17.768 | transistors, schematic | met |
| switch_dead_time_max | at most 30 ns | 20.14 | 23.675 | 17.78 | transistors, schematic | met |
| switch_sf_flip | at least 1 | 1 |  |  | transistors, schematic | met |
| switch_sf_dead_time_min | at least 10 ns | 19.32 |  |  | transistors, schematic | met |
| switch_sf_dead_time_max | at most 30 ns | 19.331 |  |  | transistors, schematic | met |
| seq_gates | at most 0 | 0 | 0 | 0 | gate netlist, transistors | met |
| gate_netlist | at most 0 | 0 |  |  | gate netlist in Icarus | met |
| gate_reset | at most 0 | 0 |  |  | gate netlist in Icarus | met |
| idd_by_corner | reported uA | 309.39 | 231.36 | 486.45 | transistors, ring extracted | reported |
| spread_ratio | at least 10 | 484.31 |  |  | transistors, ring extracted | recorded (stretch) |
| ring_ratio | -0.05 to 0.05 % | 3.8034e-07 | 7.3397e-08 | 0.0013755 | ring extracted, alone | met |
| ring_drc | clean | no violation |  |  | layout | met |
| ring_lvs | match | 106 devices and 104 ports match |  |  | layout | met |
<!-- end of results -->

Three cells are drawn: the ring, the op-amp and the switch driver, which
make 54 of the 56 analog instances of vitora_core (the ring, two op-amps
and 51 drivers). Each passes the kit's DRC and matches its schematic in LVS
in its own configuration, with a row on the cell alone: ring_ratio in
signoff/vitora_ring.toml, opamp_dc_gain in signoff/vitora_opamp.toml and
the dead-time rows in signoff/vitora_swdrv.toml. Their layout keys in
signoff/vitora.toml make every bench of the amplifier simulate their
extractions. The bias and the polarity multiplexer are still schematics.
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

![vitora_ring](doc/vitora_ring_layout.png)

![vitora_opamp](doc/vitora_opamp_layout.png)

![vitora_swdrv](doc/vitora_swdrv_layout.png)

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
| `make slice` | the 160 us slice of the gain transient at slow with and without the layout keys of CELLS (default: the op-amp and the driver), which each layout key needs before it lands |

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

## Run time

The device count is taken from the netlists by scripts/count_devices.py.
In the whole-IP transients the sequencer's gate netlist is replaced by its
RTL co-simulated in Icarus, with a kit buffer at transistor level on each of
its 50 outputs, so the rotating transient simulates vitora_core and 50
buffers.

| Netlist | Devices |
|---|---|
| vitora | 2460 |
| vitora_core | 1356 |
| vitora_seq | 1104 |

The same 160 us slice of the rotating transient at typical, on the
schematic, was run side by side before and after the co-simulated sequencer
and KLU (benches/gain.py --slice 160e-6, first cut at commit 6864388 against
this cut).

| Run | CPU |
|---|---|
| First cut: gate netlist, ten-segment clock edges, no KLU | 625 s |
| Co-simulated sequencer and KLU, ten-segment clock edges | 251 s (0.40) |
| Co-simulated sequencer and KLU, plain 2 ns clock edges | 218 s (0.35) |

The whole gain runs of f6111d3 on the extracted ring took the CPU below
(held_cpu_s and rotating_cpu_s as printed, both polarities). No rotating
transient was repeated at a tighter reltol. The held states of the slow
polarity 1 run were repeated once, and so was one of the 20 samples of the
held bench.

| Part of one gain run | Typical | Slow | Fast |
|---|---|---|---|
| Held states | 164, 165 s | 162, 262 s | 155, 153 s |
| Rotating transient, 602 us | 1239, 1273 s | 1286, 1335 s | 1181, 1229 s |

The whole `make test` of that commit (`/usr/bin/time bash .ci/run` in a
fresh clone on eight cores, with an empty HOME and CI=true) took 318
minutes (19,002 s user and 93 s system) of CPU and 48 minutes of wall time,
and ended with exit 0, SIGNOFF PASS for vitora and for vitora_ring. The
benches took the CPU-minutes below, summed over their run folders' times.

| Bench | Runs | CPU-minutes |
|---|---|---|
| gain | 6 | 146 |
| held | 20 | 88 |
| seq_gates | 3 | 16 |
| linearity | 3 | 14 |
| loop | 3 | 11 |
| model | 3 | 10 |
| startup | 3 | 3 |
| flow | 1 | 2 |
| switch, switch_sf, sequencer | 5 | 1 |
| faults and the ring's configuration, by difference | | 27 |

This is over the plan's budget of 180 CPU-minutes for the whole run and 15
for one bench run (one gain run took 22 to 27), so CI would not finish on a
two-core machine within its 120 minutes. The analysis and the savings that
were tried are in the design notes (CPU of the whole run). The budget is
printed as unmet in signoff/pending with these figures.
