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

The table below gives the figures of the first complete cut at the three
corners of the specification: typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V,
-40 C, wcs passives) and fast (ff, 3.6 V, 150 C, bcs passives). All of them
come from schematic netlists with estimated wire loads, none from an
extracted layout or the model. Each was printed by `signoff sim` on one
bench at one corner, as named in the last column; polarity 0 and 1 gave the
same magnitudes with opposite signs.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Rotating gain error | ±0.2 % | 0.00379 % | 0.00518 % | 0.00118 % | gain |
| Mean held gain against rotating | ±0.03 % | -0.00575 % | -0.00739 % | -0.00437 % | gain |
| Mean held gain error | | -0.00196 % | -0.00220 % | -0.00319 % | gain |
| Supply current | ≤ 450 uA at typical | 306.9 uA | 229.0 uA | 484.2 uA | gain |
| Clock periods out of rotation | 0 | 0 | 0 | 0 | gain |
| Nonlinearity of the averaged transfer | ≤ 0.05 % | 0.00012 % | | | linearity |
| Worst phase margin | ≥ 55 deg | 70.7 deg | 73.8 deg | 65.6 deg | loop |
| Bias error 50 us after the ramp | ≤ 1 % | 0.0023 % | 0.0024 % | 0.0030 % | startup |
| Switch dead time | 10 to 30 ns | 19.8 ns | 23.3 ns | 17.4 ns | switch |

Rows that are not met, or not built yet, are listed in signoff/pending with
their best figure. That list is printed at the end of every test run.

## Use

The project needs these tools on the PATH: ngspice, Yosys with read_slang,
Python 3 with pytest, and `signoff`, the sign-off command of this workplace.
PDK_ROOT must hold ihp-sg13g2. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that every failure is on the
pending list.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make typical` | builds the sequencer's gate netlist and runs the gain bench at the typical corner, printing the rotating gain |
| `make test` | runs the unit tests, builds everything from source, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |

## Pins

The IP has the pins below. Digital pins are 1.2 V CMOS levels referred to vss.

| Pin | Direction | Function |
|---|---|---|
| inp, inn | input | bridge sense wires, common mode near 1.25 V |
| outp, outn | output | differential output, 2 pF converter load on each side |
| clk | input | 64 kHz rotation clock |
| en | input | high enables; low powers the bias down at once and resets the sequencer |
| pol | input | high crosses the inputs, so the output is inverted |
| test | input | high holds the present state |
| strobe | input | in test mode each rising edge steps the ring one position |
| vdda | supply | 3.0 to 3.6 V |
| vddl | supply | 1.2 V logic |
| vss | supply | ground and substrate |

## Run time

Simulation cost was measured before the continuous-integration plan was
fixed. The device count is taken from the netlists by
scripts/count_devices.py, and the CPU times are those printed by the gain
bench (slice_cpu_s, rotating_cpu_s) on this machine with other runs beside
it.

| Netlist | Devices |
|---|---|
| vitora | 2307 |
| vitora_core | 1203 |
| vitora_seq | 1104 |

| Run | Typical | Slow | Fast |
|---|---|---|---|
| 20 us slice of vitora: power-up and the first clock edge | 110 s | 136 s | 79 s |
| Whole rotating transient, 602 us | 1669 s | 1814 s | 1587 s |

A gain run adds about 3 minutes for the held states. `signoff run` runs the
six gain runs side by side with the other benches, so a whole run takes
about 45 minutes on eight cores.
