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
extracted layout or the model. They were printed by the whole `signoff run`
of commit 1dacfef in a fresh clone, except the slow column of the gain bench,
which that run could not measure (see below) and which comes from an
earlier `signoff sim` of the gain bench at slow, before the bench bridge had
its cable capacitance. Polarity 0 and 1 gave the same magnitudes with
opposite signs.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| Rotating gain error | ±0.2 % | 0.00378 % | 0.00518 % | 0.00115 % | gain |
| Mean held gain against rotating | ±0.03 % | -0.00575 % | -0.00739 % | -0.00435 % | gain |
| Mean held gain error | | -0.00197 % | -0.00220 % | -0.00320 % | gain |
| Supply current | ≤ 450 uA at typical | 306.9 uA | 229.0 uA | 484.2 uA | gain |
| Clock periods out of rotation | 0 | 0 | 0 | 0 | gain |
| Sigma of the mean held gain, 19 of 20 samples | ≤ 0.03 % | 0.00044 % | | | held |
| Sigma of one held-state gain, 19 of 20 samples | | 0.246 % | | | held |
| Nonlinearity of the averaged transfer | ≤ 0.05 % | 0.00012 % | | | linearity |
| Worst phase margin | ≥ 55 deg | 70.8 deg | 73.9 deg | 65.7 deg | loop |
| Bias error 50 us after the ramp | ≤ 1 % | 0.0020 % | 0.0020 % | 0.0027 % | startup |
| Start-up branch current, of the bias | ≤ 1 % | 0.19 % | 0.04 % | 0.26 % | startup |
| Switch dead time | 10 to 30 ns | 19.8 ns | 23.3 ns | 17.4 ns | switch |

In that run both slow gain transients stopped with 'timestep too small'
0.18 us into the power-up ramp, one of the 20 mismatch samples of the held
bench stopped the same way, and the linearity decks at slow and fast ran
past the 30 minutes then allowed. These rows are listed in signoff/pending
with their best figures, together with every row and part not built yet.
That list is printed at the end of every test run.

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
| inp, inn | input | bridge sense wires, common mode near 1.25 V; must stay between vss and vdda, since a bridge excited before vdda is up feeds vdda through the input switches |
| outp, outn | output | differential output, 2 pF converter load on each side |
| clk | input | 64 kHz rotation clock |
| en | input | high enables; low powers the bias down at once and resets the sequencer; must be low while either supply rises and for one clock after both are valid |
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
six gain runs side by side with the other benches; the first whole run on
eight cores took 64 minutes, most of it the gain and linearity runs.
