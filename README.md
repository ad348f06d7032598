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

The table below gives the figures of the first complete cut. All of them come
from schematic netlists with estimated wire loads, none from an extracted
layout or the model. The run that made each figure is named beside it.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| Rotating gain error, polarity 0 | ±0.2 % | 0.00718 % | | | `signoff sim` gain, typical |
| Mean held gain against rotating, polarity 0 | ±0.03 % | -0.00901 % | | | `signoff sim` gain, typical |
| Supply current at 3.3 V, 27 C | ≤ 450 uA | 306.9 uA | | | `signoff sim` gain, typical |
| Nonlinearity of the averaged transfer | ≤ 0.05 % | 0.00012 % | | | `signoff sim` linearity, typical |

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
fixed. The device count is taken from the netlists (scripts/count_devices.py).

| Netlist | Devices |
|---|---|
| vitora | 2285 |
| vitora_core | 1197 |
| vitora_seq | 1088 |

| Run | CPU time | Notes |
|---|---|---|
| 20 us slice of vitora, typical | 106 s | power-up and the first clock edge, 852 time points |
| Whole gain transient, typical, polarity 0 | 1779 s | 602 us, about 320 time points per clock period |
